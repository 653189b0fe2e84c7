VDS - Vdsat in mV at ss and 0 C, least of each group
| Device | outputs at vcm + 200 mV | outputs at vcm - 200 mV |
|---|---|---|
| M1, drain-side units | 18 | 18 |
| M1c | 730 | 730 |
| M3, drain-side units | 17 | 17 |
| M3c | 539 | 539 |
| M4, drain-side units | 88 | 88 |
| M4c | 445 | 445 |
| OA_b tail, drain-side units | -59 | -59 |
| OA_b pair, Mb | 191 | 191 |
| source, drain-side unit | 11 | 12 |
| source cascode | 230 | 630 |
| sink, drain-side unit | 80 | 78 |
| sink cascode | 753 | 354 |

OA_b tail: 3.240 uA, drain at 0.124 V
