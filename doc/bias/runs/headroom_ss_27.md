VDS - Vdsat in mV at ss and 27 C, least of each group
| Device | outputs at vcm + 200 mV | outputs at vcm - 200 mV |
|---|---|---|
| M1, drain-side units | 208 | 208 |
| M1c | 665 | 665 |
| M3, drain-side units | 208 | 208 |
| M3c | 594 | 594 |
| M4, drain-side units | 193 | 193 |
| M4c | 273 | 273 |
| OA_b tail, drain-side units | 36 | 36 |
| OA_b pair, Mb | 378 | 378 |
| source, drain-side unit | 193 | 194 |
| source cascode | 166 | 565 |
| sink, drain-side unit | 180 | 177 |
| sink cascode | 701 | 302 |

OA_b tail: 1.788 uA, drain at 0.163 V
