VDS - Vdsat in mV at tt and 85 C, least of each group
| Device | outputs at vcm + 200 mV | outputs at vcm - 200 mV |
|---|---|---|
| M1, drain-side units | 69 | 69 |
| M1c | 566 | 566 |
| M3, drain-side units | 69 | 69 |
| M3c | 381 | 381 |
| M4, drain-side units | 71 | 71 |
| M4c | 361 | 361 |
| OA_b tail, drain-side units | -41 | -41 |
| OA_b pair, Mb | 133 | 133 |
| source, drain-side unit | 58 | 61 |
| source cascode | 63 | 462 |
| sink, drain-side unit | 63 | 61 |
| sink cascode | 679 | 280 |

OA_b tail: 1.856 uA, drain at 0.214 V
