VDS - Vdsat in mV at ss and 0 C, least of each group
| Device | outputs at vcm + 200 mV | outputs at vcm - 200 mV |
|---|---|---|
| M1, drain-side units | 60 | 60 |
| M1c | 661 | 661 |
| M3, drain-side units | 59 | 59 |
| M3c | 447 | 447 |
| M4, drain-side units | 71 | 71 |
| M4c | 466 | 466 |
| OA_b tail, drain-side units | -54 | -54 |
| OA_b pair, Mb | 139 | 139 |
| source, drain-side unit | 52 | 54 |
| source cascode | 158 | 558 |
| sink, drain-side unit | 63 | 61 |
| sink cascode | 755 | 356 |

OA_b tail: 1.671 uA, drain at 0.145 V
