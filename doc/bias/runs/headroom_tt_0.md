VDS - Vdsat in mV at tt and 0 C, least of each group
| Device | outputs at vcm + 200 mV | outputs at vcm - 200 mV |
|---|---|---|
| M1, drain-side units | 56 | 56 |
| M1c | 649 | 649 |
| M3, drain-side units | 55 | 55 |
| M3c | 443 | 443 |
| M4, drain-side units | 71 | 71 |
| M4c | 451 | 451 |
| OA_b tail, drain-side units | -48 | -48 |
| OA_b pair, Mb | 119 | 119 |
| source, drain-side unit | 49 | 50 |
| source cascode | 146 | 546 |
| sink, drain-side unit | 64 | 61 |
| sink cascode | 747 | 348 |

OA_b tail: 1.876 uA, drain at 0.158 V
