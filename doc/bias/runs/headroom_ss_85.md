VDS - Vdsat in mV at ss and 85 C, least of each group
| Device | outputs at vcm + 200 mV | outputs at vcm - 200 mV |
|---|---|---|
| M1, drain-side units | 73 | 73 |
| M1c | 579 | 579 |
| M3, drain-side units | 73 | 73 |
| M3c | 389 | 389 |
| M4, drain-side units | 72 | 72 |
| M4c | 376 | 376 |
| OA_b tail, drain-side units | -46 | -46 |
| OA_b pair, Mb | 155 | 155 |
| source, drain-side unit | 62 | 64 |
| source cascode | 76 | 476 |
| sink, drain-side unit | 63 | 60 |
| sink cascode | 688 | 289 |

OA_b tail: 1.672 uA, drain at 0.201 V
