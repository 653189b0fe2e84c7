VDS - Vdsat in mV at ff and 27 C, least of each group
| Device | outputs at vcm + 200 mV | outputs at vcm - 200 mV |
|---|---|---|
| M1, drain-side units | 207 | 207 |
| M1c | 645 | 645 |
| M3, drain-side units | 207 | 207 |
| M3c | 593 | 593 |
| M4, drain-side units | 176 | 176 |
| M4c | 260 | 260 |
| OA_b tail, drain-side units | 56 | 56 |
| OA_b pair, Mb | 350 | 350 |
| source, drain-side unit | 193 | 195 |
| source cascode | 145 | 544 |
| sink, drain-side unit | 166 | 163 |
| sink cascode | 705 | 306 |

OA_b tail: 2.241 uA, drain at 0.190 V
