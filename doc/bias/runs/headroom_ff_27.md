VDS - Vdsat in mV at ff and 27 C, least of each group
| Device | outputs at vcm + 200 mV | outputs at vcm - 200 mV |
|---|---|---|
| M1, drain-side units | 14 | 14 |
| M1c | 674 | 674 |
| M3, drain-side units | 14 | 14 |
| M3c | 502 | 502 |
| M4, drain-side units | 92 | 92 |
| M4c | 382 | 382 |
| OA_b tail, drain-side units | -47 | -47 |
| OA_b pair, Mb | 153 | 153 |
| source, drain-side unit | 8 | 9 |
| source cascode | 173 | 572 |
| sink, drain-side unit | 87 | 84 |
| sink cascode | 709 | 310 |

OA_b tail: 4.224 uA, drain at 0.166 V
