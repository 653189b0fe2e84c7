VDS - Vdsat in mV at tt and 27 C, least of each group
| Device | outputs at vcm + 200 mV | outputs at vcm - 200 mV |
|---|---|---|
| M1, drain-side units | 60 | 60 |
| M1c | 621 | 621 |
| M3, drain-side units | 59 | 59 |
| M3c | 422 | 422 |
| M4, drain-side units | 71 | 71 |
| M4c | 421 | 421 |
| OA_b tail, drain-side units | -46 | -46 |
| OA_b pair, Mb | 122 | 122 |
| source, drain-side unit | 52 | 54 |
| source cascode | 118 | 518 |
| sink, drain-side unit | 64 | 62 |
| sink cascode | 724 | 325 |

OA_b tail: 1.878 uA, drain at 0.176 V
