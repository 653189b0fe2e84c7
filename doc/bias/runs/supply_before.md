| Case | Point | DC p (%/V) | DC n (%/V) | 1 MHz p (%/V) | 1 MHz n (%/V) | vx (mV/V) | vcp (V/V) | M6 margin (mV) | Phase margin (deg) |
|---|---|---|---|---|---|---|---|---|---|
| as built | tt, 27 C | 0.159 | 0.519 | 0.978 | 3.017 | 3.07 | 0.650 | -40 | 79.5 |
| as built | ff, 0 C | 0.214 | 0.779 | 1.727 | 3.325 | 4.59 | 0.553 | -55 | 79.2 |
| as built | ss, 85 C | 0.193 | 0.376 | 0.475 | 2.569 | 2.25 | 0.765 | -23 | 80.6 |
| sink gate on a held vbn | tt, 27 C | 0.159 | 0.001 | 0.980 | 0.016 | 3.07 | 0.650 | -40 | 79.4 |
| sink gate on a held vbn | ff, 0 C | 0.214 | 0.001 | 1.728 | 0.017 | 4.59 | 0.553 | -55 | 79.1 |
| sink gate on a held vbn | ss, 85 C | 0.193 | 0.003 | 0.480 | 0.020 | 2.25 | 0.765 | -23 | 80.5 |
| sink cascode on a held vcn | tt, 27 C | 0.159 | 0.519 | 0.978 | 3.009 | 3.07 | 0.650 | -40 | 79.5 |
| sink cascode on a held vcn | ff, 0 C | 0.214 | 0.780 | 1.727 | 3.317 | 4.59 | 0.553 | -55 | 79.2 |
| sink cascode on a held vcn | ss, 85 C | 0.193 | 0.375 | 0.475 | 2.561 | 2.25 | 0.765 | -23 | 80.6 |
| source gate on vbp held to avdd | tt, 27 C | 0.600 | 0.519 | 1.147 | 2.971 | 3.07 | 0.650 | -40 | 78.2 |
| source gate on vbp held to avdd | ff, 0 C | 0.906 | 0.779 | 1.508 | 3.261 | 4.59 | 0.553 | -55 | 77.8 |
| source gate on vbp held to avdd | ss, 85 C | 0.338 | 0.376 | 0.806 | 2.528 | 2.25 | 0.765 | -23 | 79.5 |
| source cascode on vcp held to avdd | tt, 27 C | -0.429 | 0.519 | 0.580 | 2.991 | 3.07 | 0.650 | -40 | 79.5 |
| source cascode on vcp held to avdd | ff, 0 C | -0.685 | 0.779 | 0.821 | 3.273 | 4.59 | 0.553 | -55 | 79.2 |
| source cascode on vcp held to avdd | ss, 85 C | -0.138 | 0.376 | 0.623 | 2.563 | 2.25 | 0.765 | -23 | 80.6 |
| vcp feed M6 on a held drain | tt, 27 C | 0.508 | 0.504 | 0.709 | 0.446 | 3.04 | 0.999 | -43 | 79.4 |
| vcp feed M6 on a held drain | ff, 0 C | 0.758 | 0.758 | 0.614 | 0.425 | 4.54 | 0.998 | -70 | 79.0 |
| vcp feed M6 on a held drain | ss, 85 C | 0.375 | 0.371 | 0.804 | 0.447 | 2.24 | 0.999 | -23 | 80.5 |
| vcn feed M5 on a held drain | tt, 27 C | 0.159 | 0.520 | 0.958 | 2.992 | 3.07 | 0.650 | -40 | 79.5 |
| vcn feed M5 on a held drain | ff, 0 C | 0.214 | 0.785 | 1.709 | 3.302 | 4.59 | 0.553 | -55 | 79.2 |
| vcn feed M5 on a held drain | ss, 85 C | 0.193 | 0.377 | 0.463 | 2.543 | 2.25 | 0.765 | -23 | 80.6 |
| OA_b tail on a held drain | tt, 27 C | 0.158 | 0.517 | 0.959 | 2.971 | 3.06 | 0.650 | -40 | 79.8 |
| OA_b tail on a held drain | ff, 0 C | 0.212 | 0.777 | 1.705 | 3.272 | 4.57 | 0.553 | -55 | 79.5 |
| OA_b tail on a held drain | ss, 85 C | 0.192 | 0.375 | 0.467 | 2.536 | 2.24 | 0.765 | -23 | 80.8 |
