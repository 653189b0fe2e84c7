VDS - Vdsat in mV at tt and 85 C, least of each group
| Device | outputs at vcm + 200 mV | outputs at vcm - 200 mV |
|---|---|---|
| M1, drain-side units | 222 | 222 |
| M1c | 611 | 611 |
| M3, drain-side units | 222 | 222 |
| M3c | 582 | 582 |
| M4, drain-side units | 195 | 195 |
| M4c | 189 | 189 |
| OA_b tail, drain-side units | 65 | 65 |
| OA_b pair, Mb | 399 | 399 |
| source, drain-side unit | 203 | 205 |
| source cascode | 111 | 511 |
| sink, drain-side unit | 182 | 179 |
| sink cascode | 659 | 260 |

OA_b tail: 1.924 uA, drain at 0.215 V
