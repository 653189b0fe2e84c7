VDS - Vdsat in mV at ss and 0 C, least of each group
| Device | outputs at vcm + 200 mV | outputs at vcm - 200 mV |
|---|---|---|
| M1, drain-side units | 199 | 199 |
| M1c | 691 | 691 |
| M3, drain-side units | 199 | 199 |
| M3c | 603 | 603 |
| M4, drain-side units | 184 | 184 |
| M4c | 313 | 313 |
| OA_b tail, drain-side units | 27 | 27 |
| OA_b pair, Mb | 363 | 363 |
| source, drain-side unit | 186 | 187 |
| source cascode | 191 | 591 |
| sink, drain-side unit | 172 | 169 |
| sink cascode | 725 | 327 |

OA_b tail: 1.803 uA, drain at 0.145 V
