VDS - Vdsat in mV at ff and 0 C, least of each group
| Device | outputs at vcm + 200 mV | outputs at vcm - 200 mV |
|---|---|---|
| M1, drain-side units | 47 | 47 |
| M1c | 635 | 635 |
| M3, drain-side units | 47 | 47 |
| M3c | 431 | 431 |
| M4, drain-side units | 71 | 71 |
| M4c | 436 | 436 |
| OA_b tail, drain-side units | -45 | -45 |
| OA_b pair, Mb | 93 | 93 |
| source, drain-side unit | 41 | 43 |
| source cascode | 131 | 530 |
| sink, drain-side unit | 66 | 63 |
| sink cascode | 734 | 335 |

OA_b tail: 2.146 uA, drain at 0.171 V
