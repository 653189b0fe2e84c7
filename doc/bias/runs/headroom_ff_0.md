VDS - Vdsat in mV at ff and 0 C, least of each group
| Device | outputs at vcm + 200 mV | outputs at vcm - 200 mV |
|---|---|---|
| M1, drain-side units | 14 | 14 |
| M1c | 698 | 698 |
| M3, drain-side units | 13 | 13 |
| M3c | 518 | 518 |
| M4, drain-side units | 90 | 90 |
| M4c | 413 | 413 |
| OA_b tail, drain-side units | -49 | -49 |
| OA_b pair, Mb | 148 | 148 |
| source, drain-side unit | 8 | 10 |
| source cascode | 197 | 596 |
| sink, drain-side unit | 84 | 82 |
| sink cascode | 733 | 334 |

OA_b tail: 4.220 uA, drain at 0.150 V
