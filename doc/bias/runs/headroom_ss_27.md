VDS - Vdsat in mV at ss and 27 C, least of each group
| Device | outputs at vcm + 200 mV | outputs at vcm - 200 mV |
|---|---|---|
| M1, drain-side units | 64 | 64 |
| M1c | 633 | 633 |
| M3, drain-side units | 63 | 63 |
| M3c | 427 | 427 |
| M4, drain-side units | 72 | 72 |
| M4c | 436 | 436 |
| OA_b tail, drain-side units | -52 | -52 |
| OA_b pair, Mb | 142 | 142 |
| source, drain-side unit | 55 | 57 |
| source cascode | 131 | 530 |
| sink, drain-side unit | 64 | 61 |
| sink cascode | 732 | 334 |

OA_b tail: 1.681 uA, drain at 0.163 V
