VDS - Vdsat in mV at tt and 0 C, least of each group
| Device | outputs at vcm + 200 mV | outputs at vcm - 200 mV |
|---|---|---|
| M1, drain-side units | 16 | 16 |
| M1c | 717 | 717 |
| M3, drain-side units | 15 | 15 |
| M3c | 533 | 533 |
| M4, drain-side units | 88 | 88 |
| M4c | 430 | 430 |
| OA_b tail, drain-side units | -52 | -52 |
| OA_b pair, Mb | 173 | 173 |
| source, drain-side unit | 10 | 11 |
| source cascode | 217 | 616 |
| sink, drain-side unit | 82 | 79 |
| sink cascode | 745 | 346 |

OA_b tail: 3.668 uA, drain at 0.137 V
