Start-up without the leaker (Xmsl1, Xmsl2 left out), tt, 27 C:
  fast_p_ua = 9.214e-07
  fast_n_ua = 1.117e-06
  slow_p_ua = 9.247e-07
  slow_n_ua = 1.118e-06

| Decoupling | 1 MHz p (%/V) | 1 MHz n (%/V) | Phase margin (deg) | Step settling (ns) | Bias noise (uV) |
|---|---|---|---|---|---|
| none | 3.401 | 4.169 | 81.7 | 481 | 7.62 |
| as drawn | 2.776 | 3.754 | 82.0 | 521 | 7.62 |
| 4 times | 1.202 | 3.343 | 83.0 | 665 | 7.62 |

Noise of the generator by part, at the modulator input (bias alone 7.62 uV):
| Part | Flicker (uV) | All (uV) |
|---|---|---|
| M1 | 2.65 | 3.74 |
| M3 | 1.33 | 1.88 |
| M4 | 4.88 | 5.26 |
| OA_b pair | 1.02 | 2.13 |
| OA_b load | 1.91 | 2.19 |
| Rx | 0.00 | 1.88 |
| the rest | 0.15 | 0.15 |

With the pair of standard nMOS (same sizes), at tt and 27 C: bias alone 9.15 uV, of which the pair 5.30 uV (4.73 uV flicker). OA_b's tail:
  ss, 0 C: VDS - Vdsat -127 mV, 1.060 uA, drain at 0.066 V
  ff, 0 C: VDS - Vdsat -128 mV, 1.453 uA, drain at 0.081 V

With M1, M3, M4, their cascodes and Rx doubled (Iref of six unit currents): unit current 1.965 uA, whole DAC 43.36 uA, bias alone 5.81 uV, element with bias 8.29 uV, 1 MHz ripple 3.202 (p) and 3.329 (n) %/V.
