VDS - Vdsat in mV at ff and 27 C, least of each group
| Device | outputs at vcm + 200 mV | outputs at vcm - 200 mV |
|---|---|---|
| M1, drain-side units | 51 | 51 |
| M1c | 606 | 606 |
| M3, drain-side units | 51 | 51 |
| M3c | 409 | 409 |
| M4, drain-side units | 72 | 72 |
| M4c | 406 | 406 |
| OA_b tail, drain-side units | -43 | -43 |
| OA_b pair, Mb | 95 | 95 |
| source, drain-side unit | 44 | 46 |
| source cascode | 102 | 502 |
| sink, drain-side unit | 67 | 64 |
| sink cascode | 711 | 312 |

OA_b tail: 2.141 uA, drain at 0.189 V
