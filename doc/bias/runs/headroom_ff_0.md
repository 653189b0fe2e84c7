VDS - Vdsat in mV at ff and 0 C, least of each group
| Device | outputs at vcm + 200 mV | outputs at vcm - 200 mV |
|---|---|---|
| M1, drain-side units | 198 | 198 |
| M1c | 671 | 671 |
| M3, drain-side units | 198 | 198 |
| M3c | 603 | 603 |
| M4, drain-side units | 169 | 169 |
| M4c | 298 | 298 |
| OA_b tail, drain-side units | 48 | 48 |
| OA_b pair, Mb | 336 | 336 |
| source, drain-side unit | 186 | 187 |
| source cascode | 170 | 570 |
| sink, drain-side unit | 160 | 157 |
| sink cascode | 729 | 330 |

OA_b tail: 2.264 uA, drain at 0.172 V
