VDS - Vdsat in mV at ff and 85 C, least of each group
| Device | outputs at vcm + 200 mV | outputs at vcm - 200 mV |
|---|---|---|
| M1, drain-side units | 223 | 223 |
| M1c | 596 | 596 |
| M3, drain-side units | 223 | 223 |
| M3c | 575 | 575 |
| M4, drain-side units | 188 | 188 |
| M4c | 183 | 183 |
| OA_b tail, drain-side units | 73 | 73 |
| OA_b pair, Mb | 383 | 383 |
| source, drain-side unit | 205 | 207 |
| source cascode | 96 | 495 |
| sink, drain-side unit | 176 | 173 |
| sink cascode | 659 | 260 |

OA_b tail: 2.181 uA, drain at 0.228 V
