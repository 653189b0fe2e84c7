VDS - Vdsat in mV at tt and 85 C, least of each group
| Device | outputs at vcm + 200 mV | outputs at vcm - 200 mV |
|---|---|---|
| M1, drain-side units | 18 | 18 |
| M1c | 649 | 649 |
| M3, drain-side units | 17 | 17 |
| M3c | 491 | 491 |
| M4, drain-side units | 92 | 92 |
| M4c | 336 | 336 |
| OA_b tail, drain-side units | -46 | -46 |
| OA_b pair, Mb | 195 | 195 |
| source, drain-side unit | 8 | 10 |
| source cascode | 149 | 548 |
| sink, drain-side unit | 85 | 82 |
| sink cascode | 677 | 278 |

OA_b tail: 3.668 uA, drain at 0.189 V
