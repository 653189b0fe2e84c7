Start-up without the leaker (Xmsl1, Xmsl2 left out), tt, 27 C:
  fast_p_ua = 9.226e-07
  fast_n_ua = 1.23e-06
  slow_p_ua = 9.26e-07
  slow_n_ua = 1.231e-06

| Decoupling | 1 MHz p (%/V) | 1 MHz n (%/V) | Phase margin (deg) | Step settling (ns) | Bias noise (uV) |
|---|---|---|---|---|---|
| none | 1.040 | 0.607 | 81.3 | 429 | 9.35 |
| as drawn | 0.922 | 0.534 | 81.7 | 450 | 9.35 |
| 4 times | 0.926 | 0.495 | 82.1 | 523 | 9.35 |

Noise of the generator by part, at the modulator input (bias alone 9.35 uV):
| Part | Flicker (uV) | All (uV) |
|---|---|---|
| M1 | 3.58 | 5.08 |
| M3 | 1.80 | 2.55 |
| M4 | 5.99 | 6.53 |
| OA_b pair | 1.02 | 2.10 |
| OA_b load | 1.88 | 2.14 |
| Rx | 0.00 | 1.87 |
| the rest | 0.11 | 0.11 |

With the pair of standard nMOS (same sizes), at tt and 27 C: bias alone 10.52 uV, of which the pair 5.15 uV (4.68 uV flicker). OA_b's tail:
  ss, 0 C: VDS - Vdsat -49 mV, 1.381 uA, drain at 0.060 V
  ff, 0 C: VDS - Vdsat -43 mV, 1.889 uA, drain at 0.075 V

With M1, M3, M4, their cascodes and Rx doubled (Iref of six unit currents): unit current 1.985 uA, whole DAC 41.20 uA, bias alone 6.94 uV, element with bias 10.21 uV, 1 MHz ripple 0.505 (p) and 0.462 (n) %/V.
