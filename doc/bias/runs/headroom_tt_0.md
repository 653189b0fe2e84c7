VDS - Vdsat in mV at tt and 0 C, least of each group
| Device | outputs at vcm + 200 mV | outputs at vcm - 200 mV |
|---|---|---|
| M1, drain-side units | 197 | 197 |
| M1c | 685 | 685 |
| M3, drain-side units | 197 | 197 |
| M3c | 608 | 608 |
| M4, drain-side units | 175 | 175 |
| M4c | 307 | 307 |
| OA_b tail, drain-side units | 38 | 38 |
| OA_b pair, Mb | 351 | 351 |
| source, drain-side unit | 184 | 185 |
| source cascode | 185 | 584 |
| sink, drain-side unit | 164 | 161 |
| sink cascode | 730 | 331 |

OA_b tail: 1.994 uA, drain at 0.159 V
