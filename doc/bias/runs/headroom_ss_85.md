VDS - Vdsat in mV at ss and 85 C, least of each group
| Device | outputs at vcm + 200 mV | outputs at vcm - 200 mV |
|---|---|---|
| M1, drain-side units | 225 | 225 |
| M1c | 617 | 617 |
| M3, drain-side units | 225 | 225 |
| M3c | 578 | 578 |
| M4, drain-side units | 208 | 208 |
| M4c | 192 | 192 |
| OA_b tail, drain-side units | 55 | 55 |
| OA_b pair, Mb | 412 | 412 |
| source, drain-side unit | 206 | 207 |
| source cascode | 117 | 517 |
| sink, drain-side unit | 193 | 190 |
| sink cascode | 652 | 254 |

OA_b tail: 1.743 uA, drain at 0.202 V
