VDS - Vdsat in mV at ss and 85 C, least of each group
| Device | outputs at vcm + 200 mV | outputs at vcm - 200 mV |
|---|---|---|
| M1, drain-side units | 20 | 20 |
| M1c | 663 | 663 |
| M3, drain-side units | 19 | 19 |
| M3c | 499 | 499 |
| M4, drain-side units | 92 | 92 |
| M4c | 351 | 351 |
| OA_b tail, drain-side units | -52 | -52 |
| OA_b pair, Mb | 215 | 215 |
| source, drain-side unit | 9 | 11 |
| source cascode | 163 | 563 |
| sink, drain-side unit | 83 | 81 |
| sink cascode | 686 | 288 |

OA_b tail: 3.290 uA, drain at 0.176 V
