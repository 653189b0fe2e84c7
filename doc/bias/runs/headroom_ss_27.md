VDS - Vdsat in mV at ss and 27 C, least of each group
| Device | outputs at vcm + 200 mV | outputs at vcm - 200 mV |
|---|---|---|
| M1, drain-side units | 18 | 18 |
| M1c | 707 | 707 |
| M3, drain-side units | 18 | 18 |
| M3c | 525 | 525 |
| M4, drain-side units | 90 | 90 |
| M4c | 414 | 414 |
| OA_b tail, drain-side units | -57 | -57 |
| OA_b pair, Mb | 197 | 197 |
| source, drain-side unit | 11 | 12 |
| source cascode | 207 | 607 |
| sink, drain-side unit | 82 | 80 |
| sink cascode | 731 | 332 |

OA_b tail: 3.279 uA, drain at 0.141 V
