VDS - Vdsat in mV at ff and 85 C, least of each group
| Device | outputs at vcm + 200 mV | outputs at vcm - 200 mV |
|---|---|---|
| M1, drain-side units | 61 | 61 |
| M1c | 549 | 549 |
| M3, drain-side units | 60 | 60 |
| M3c | 365 | 365 |
| M4, drain-side units | 72 | 72 |
| M4c | 345 | 345 |
| OA_b tail, drain-side units | -40 | -40 |
| OA_b pair, Mb | 104 | 104 |
| source, drain-side unit | 51 | 54 |
| source cascode | 45 | 444 |
| sink, drain-side unit | 66 | 63 |
| sink cascode | 664 | 265 |

OA_b tail: 2.108 uA, drain at 0.226 V
