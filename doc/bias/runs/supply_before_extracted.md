| Case | Point | DC p (%/V) | DC n (%/V) | 1 MHz p (%/V) | 1 MHz n (%/V) | vx (mV/V) | vcp (V/V) | M6 margin (mV) | Phase margin (deg) |
|---|---|---|---|---|---|---|---|---|---|
| vx kept from the wiring to da, vcp, avdd, p1 and vbp | tt, 27 C | 0.161 | 0.520 | 1.350 | 3.847 | 3.07 | 0.650 | -40 | 77.9 |
| vx kept from the wiring to da, vcp, avdd, p1 and vbp | ff, 0 C | 0.237 | 0.782 | 1.931 | 4.068 | 4.59 | 0.553 | -55 | 77.6 |
| vx kept from the wiring to da, vcp, avdd, p1 and vbp | ss, 85 C | 0.188 | 0.376 | 1.035 | 3.432 | 2.25 | 0.765 | -23 | 79.1 |
| as built | tt, 27 C | 0.161 | 0.520 | 0.881 | 3.505 | 3.07 | 0.650 | -40 | 77.5 |
| as built | ff, 0 C | 0.237 | 0.782 | 1.391 | 3.705 | 4.59 | 0.553 | -55 | 77.2 |
| as built | ss, 85 C | 0.188 | 0.376 | 0.977 | 3.185 | 2.25 | 0.765 | -23 | 78.7 |
| sink gate on a held vbn | tt, 27 C | 0.161 | 0.001 | 0.885 | 0.039 | 3.07 | 0.650 | -40 | 77.4 |
| sink gate on a held vbn | ff, 0 C | 0.237 | -0.001 | 1.392 | 0.032 | 4.59 | 0.553 | -55 | 77.1 |
| sink gate on a held vbn | ss, 85 C | 0.188 | 0.005 | 0.984 | 0.055 | 2.25 | 0.765 | -23 | 78.7 |
| sink cascode on a held vcn | tt, 27 C | 0.161 | 0.520 | 0.880 | 3.491 | 3.07 | 0.650 | -40 | 77.5 |
| sink cascode on a held vcn | ff, 0 C | 0.237 | 0.783 | 1.391 | 3.693 | 4.59 | 0.553 | -55 | 77.2 |
| sink cascode on a held vcn | ss, 85 C | 0.188 | 0.375 | 0.977 | 3.167 | 2.25 | 0.765 | -23 | 78.7 |
| source gate on vbp held to avdd | tt, 27 C | 0.600 | 0.520 | 1.143 | 3.434 | 3.07 | 0.650 | -40 | 76.0 |
| source gate on vbp held to avdd | ff, 0 C | 0.906 | 0.782 | 1.499 | 3.622 | 4.59 | 0.553 | -55 | 75.7 |
| source gate on vbp held to avdd | ss, 85 C | 0.338 | 0.376 | 0.820 | 3.124 | 2.25 | 0.765 | -23 | 77.5 |
| source cascode on vcp held to avdd | tt, 27 C | -0.428 | 0.520 | 1.080 | 3.483 | 3.07 | 0.650 | -40 | 77.5 |
| source cascode on vcp held to avdd | ff, 0 C | -0.662 | 0.782 | 1.032 | 3.656 | 4.59 | 0.553 | -55 | 77.2 |
| source cascode on vcp held to avdd | ss, 85 C | -0.143 | 0.376 | 1.230 | 3.179 | 2.25 | 0.765 | -23 | 78.8 |
| vcp feed M6 on a held drain | tt, 27 C | 0.509 | 0.505 | 1.153 | 0.721 | 3.04 | 0.999 | -43 | 77.4 |
| vcp feed M6 on a held drain | ff, 0 C | 0.762 | 0.756 | 0.910 | 0.441 | 4.54 | 0.998 | -70 | 77.0 |
| vcp feed M6 on a held drain | ss, 85 C | 0.374 | 0.370 | 1.326 | 1.030 | 2.24 | 0.999 | -23 | 78.7 |
| vcn feed M5 on a held drain | tt, 27 C | 0.161 | 0.521 | 0.867 | 3.478 | 3.07 | 0.650 | -40 | 77.5 |
| vcn feed M5 on a held drain | ff, 0 C | 0.237 | 0.783 | 1.374 | 3.680 | 4.59 | 0.553 | -55 | 77.2 |
| vcn feed M5 on a held drain | ss, 85 C | 0.188 | 0.382 | 0.979 | 3.155 | 2.25 | 0.765 | -23 | 78.7 |
| OA_b tail on a held drain | tt, 27 C | 0.159 | 0.518 | 0.862 | 3.457 | 3.06 | 0.650 | -40 | 77.9 |
| OA_b tail on a held drain | ff, 0 C | 0.235 | 0.775 | 1.366 | 3.650 | 4.57 | 0.553 | -55 | 77.6 |
| OA_b tail on a held drain | ss, 85 C | 0.186 | 0.374 | 0.971 | 3.148 | 2.24 | 0.765 | -23 | 79.0 |
