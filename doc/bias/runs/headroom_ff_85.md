VDS - Vdsat in mV at ff and 85 C, least of each group
| Device | outputs at vcm + 200 mV | outputs at vcm - 200 mV |
|---|---|---|
| M1, drain-side units | 16 | 16 |
| M1c | 627 | 627 |
| M3, drain-side units | 15 | 15 |
| M3c | 472 | 472 |
| M4, drain-side units | 94 | 94 |
| M4c | 318 | 318 |
| OA_b tail, drain-side units | -44 | -44 |
| OA_b pair, Mb | 168 | 168 |
| source, drain-side unit | 7 | 9 |
| source cascode | 127 | 526 |
| sink, drain-side unit | 88 | 86 |
| sink cascode | 662 | 263 |

OA_b tail: 4.177 uA, drain at 0.201 V
