| Case | Point | DC p (%/V) | DC n (%/V) | 1 MHz p (%/V) | 1 MHz n (%/V) | vx (mV/V) | vcp (V/V) | M6 margin (mV) | Phase margin (deg) |
|---|---|---|---|---|---|---|---|---|---|
| as built | tt, 27 C | 0.115 | 0.207 | 0.632 | 0.483 | 1.16 | 0.958 | 52 | 73.3 |
| as built | ff, 0 C | 0.099 | 0.343 | 0.236 | 0.817 | 1.92 | 0.917 | 26 | 72.7 |
| as built | ss, 85 C | 0.112 | 0.134 | 0.926 | 0.545 | 0.75 | 0.979 | 84 | 75.1 |
| sink gate on a held vbn | tt, 27 C | 0.115 | -0.002 | 0.634 | 0.006 | 1.16 | 0.958 | 52 | 73.1 |
| sink gate on a held vbn | ff, 0 C | 0.099 | -0.003 | 0.239 | 0.007 | 1.92 | 0.917 | 26 | 72.6 |
| sink gate on a held vbn | ss, 85 C | 0.112 | 0.003 | 0.929 | 0.011 | 0.75 | 0.979 | 84 | 74.9 |
| sink cascode on a held vcn | tt, 27 C | 0.115 | 0.207 | 0.632 | 0.481 | 1.16 | 0.958 | 52 | 73.3 |
| sink cascode on a held vcn | ff, 0 C | 0.099 | 0.346 | 0.236 | 0.819 | 1.92 | 0.917 | 26 | 72.8 |
| sink cascode on a held vcn | ss, 85 C | 0.112 | 0.127 | 0.926 | 0.537 | 0.75 | 0.979 | 84 | 75.1 |
| source gate on vbp held to avdd | tt, 27 C | 0.506 | 0.207 | 0.748 | 0.431 | 1.16 | 0.958 | 52 | 71.6 |
| source gate on vbp held to avdd | ff, 0 C | 1.015 | 0.343 | 1.073 | 0.759 | 1.92 | 0.917 | 26 | 70.9 |
| source gate on vbp held to avdd | ss, 85 C | 0.261 | 0.134 | 0.668 | 0.493 | 0.75 | 0.979 | 84 | 73.6 |
| source cascode on vcp held to avdd | tt, 27 C | -0.349 | 0.207 | 1.101 | 0.475 | 1.16 | 0.958 | 52 | 73.4 |
| source cascode on vcp held to avdd | ff, 0 C | -0.875 | 0.343 | 1.032 | 0.793 | 1.92 | 0.917 | 26 | 72.8 |
| source cascode on vcp held to avdd | ss, 85 C | -0.106 | 0.134 | 1.185 | 0.542 | 0.75 | 0.979 | 84 | 75.2 |
| vcp feed M6 on a held drain | tt, 27 C | 0.198 | 0.193 | 1.160 | 0.710 | 1.15 | 0.999 | 52 | 73.3 |
| vcp feed M6 on a held drain | ff, 0 C | 0.321 | 0.318 | 1.092 | 0.728 | 1.88 | 0.999 | 26 | 72.7 |
| vcp feed M6 on a held drain | ss, 85 C | 0.133 | 0.125 | 1.216 | 0.588 | 0.74 | 1.000 | 84 | 75.1 |
| vcn feed M5 on a held drain | tt, 27 C | 0.115 | 0.207 | 0.642 | 0.464 | 1.16 | 0.958 | 52 | 73.3 |
| vcn feed M5 on a held drain | ff, 0 C | 0.099 | 0.344 | 0.233 | 0.798 | 1.92 | 0.917 | 26 | 72.7 |
| vcn feed M5 on a held drain | ss, 85 C | 0.112 | 0.135 | 0.938 | 0.528 | 0.75 | 0.979 | 84 | 75.1 |
| OA_b tail on a held drain | tt, 27 C | 0.105 | 0.197 | 0.663 | 0.412 | 1.11 | 0.958 | 52 | 74.7 |
| OA_b tail on a held drain | ff, 0 C | 0.088 | 0.332 | 0.233 | 0.707 | 1.86 | 0.917 | 26 | 74.3 |
| OA_b tail on a held drain | ss, 85 C | 0.103 | 0.125 | 0.950 | 0.505 | 0.70 | 0.979 | 84 | 76.2 |
