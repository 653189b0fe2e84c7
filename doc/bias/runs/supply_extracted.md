| Case | Point | DC p (%/V) | DC n (%/V) | 1 MHz p (%/V) | 1 MHz n (%/V) | vx (mV/V) | vcp (V/V) | M6 margin (mV) | Phase margin (deg) |
|---|---|---|---|---|---|---|---|---|---|
| vx kept from the wiring to da, vcp, avdd, p1 and vbp | tt, 27 C | 0.116 | 0.208 | 0.791 | 1.283 | 1.16 | 0.958 | 52 | 70.8 |
| vx kept from the wiring to da, vcp, avdd, p1 and vbp | ff, 0 C | 0.130 | 0.342 | 0.614 | 1.552 | 1.92 | 0.917 | 26 | 70.3 |
| vx kept from the wiring to da, vcp, avdd, p1 and vbp | ss, 85 C | 0.103 | 0.131 | 1.098 | 1.356 | 0.75 | 0.979 | 84 | 72.7 |
| as built | tt, 27 C | 0.116 | 0.208 | 1.256 | 1.010 | 1.16 | 0.958 | 52 | 70.3 |
| as built | ff, 0 C | 0.130 | 0.342 | 0.688 | 1.164 | 1.92 | 0.917 | 26 | 69.8 |
| as built | ss, 85 C | 0.103 | 0.131 | 1.644 | 1.198 | 0.75 | 0.979 | 84 | 72.2 |
| sink gate on a held vbn | tt, 27 C | 0.116 | -0.002 | 1.260 | 0.036 | 1.16 | 0.958 | 52 | 70.1 |
| sink gate on a held vbn | ff, 0 C | 0.130 | -0.004 | 0.692 | 0.028 | 1.92 | 0.917 | 26 | 69.6 |
| sink gate on a held vbn | ss, 85 C | 0.103 | 0.001 | 1.650 | 0.053 | 0.75 | 0.979 | 84 | 72.0 |
| sink cascode on a held vcn | tt, 27 C | 0.116 | 0.203 | 1.255 | 0.981 | 1.16 | 0.958 | 52 | 70.3 |
| sink cascode on a held vcn | ff, 0 C | 0.130 | 0.345 | 0.688 | 1.150 | 1.92 | 0.917 | 26 | 69.8 |
| sink cascode on a held vcn | ss, 85 C | 0.103 | 0.129 | 1.643 | 1.154 | 0.75 | 0.979 | 84 | 72.2 |
| source gate on vbp held to avdd | tt, 27 C | 0.507 | 0.208 | 0.916 | 0.929 | 1.16 | 0.958 | 52 | 68.3 |
| source gate on vbp held to avdd | ff, 0 C | 1.016 | 0.342 | 1.165 | 1.085 | 1.92 | 0.917 | 26 | 67.7 |
| source gate on vbp held to avdd | ss, 85 C | 0.261 | 0.131 | 0.896 | 1.111 | 0.75 | 0.979 | 84 | 70.4 |
| source cascode on vcp held to avdd | tt, 27 C | -0.353 | 0.208 | 1.777 | 0.995 | 1.16 | 0.958 | 52 | 70.3 |
| source cascode on vcp held to avdd | ff, 0 C | -0.847 | 0.342 | 1.588 | 1.139 | 1.92 | 0.917 | 26 | 69.8 |
| source cascode on vcp held to avdd | ss, 85 C | -0.114 | 0.131 | 1.929 | 1.186 | 0.75 | 0.979 | 84 | 72.3 |
| vcp feed M6 on a held drain | tt, 27 C | 0.199 | 0.194 | 1.685 | 0.833 | 1.15 | 0.999 | 52 | 70.3 |
| vcp feed M6 on a held drain | ff, 0 C | 0.322 | 0.318 | 1.504 | 0.704 | 1.88 | 0.999 | 26 | 69.7 |
| vcp feed M6 on a held drain | ss, 85 C | 0.134 | 0.127 | 1.855 | 1.002 | 0.74 | 1.000 | 84 | 72.2 |
| vcn feed M5 on a held drain | tt, 27 C | 0.116 | 0.208 | 1.263 | 0.986 | 1.16 | 0.958 | 52 | 70.3 |
| vcn feed M5 on a held drain | ff, 0 C | 0.130 | 0.343 | 0.692 | 1.142 | 1.92 | 0.917 | 26 | 69.8 |
| vcn feed M5 on a held drain | ss, 85 C | 0.103 | 0.132 | 1.653 | 1.172 | 0.75 | 0.979 | 84 | 72.2 |
| OA_b tail on a held drain | tt, 27 C | 0.106 | 0.198 | 1.280 | 0.933 | 1.11 | 0.958 | 52 | 71.8 |
| OA_b tail on a held drain | ff, 0 C | 0.119 | 0.331 | 0.707 | 1.058 | 1.86 | 0.917 | 26 | 71.4 |
| OA_b tail on a held drain | ss, 85 C | 0.100 | 0.127 | 1.658 | 1.135 | 0.71 | 0.979 | 84 | 73.3 |
