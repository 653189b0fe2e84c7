VDS - Vdsat in mV at tt and 27 C, least of each group
| Device | outputs at vcm + 200 mV | outputs at vcm - 200 mV |
|---|---|---|
| M1, drain-side units | 206 | 206 |
| M1c | 659 | 659 |
| M3, drain-side units | 206 | 206 |
| M3c | 598 | 598 |
| M4, drain-side units | 182 | 182 |
| M4c | 268 | 268 |
| OA_b tail, drain-side units | 47 | 47 |
| OA_b pair, Mb | 365 | 365 |
| source, drain-side unit | 191 | 193 |
| source cascode | 159 | 559 |
| sink, drain-side unit | 171 | 168 |
| sink cascode | 706 | 307 |

OA_b tail: 1.976 uA, drain at 0.177 V
