VDS - Vdsat in mV at tt and 27 C, least of each group
| Device | outputs at vcm + 200 mV | outputs at vcm - 200 mV |
|---|---|---|
| M1, drain-side units | 17 | 17 |
| M1c | 694 | 694 |
| M3, drain-side units | 16 | 16 |
| M3c | 518 | 518 |
| M4, drain-side units | 90 | 90 |
| M4c | 398 | 398 |
| OA_b tail, drain-side units | -50 | -50 |
| OA_b pair, Mb | 178 | 178 |
| source, drain-side unit | 9 | 11 |
| source cascode | 193 | 593 |
| sink, drain-side unit | 83 | 81 |
| sink cascode | 722 | 323 |

OA_b tail: 3.688 uA, drain at 0.154 V
