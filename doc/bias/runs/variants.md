Start-up without the leaker (Xmsl1, Xmsl2 left out), tt, 27 C:
  fast_p_ua = 9.221e-07
  fast_n_ua = 1.115e-06
  slow_p_ua = 9.255e-07
  slow_n_ua = 1.116e-06

| Decoupling | 1 MHz p (%/V) | 1 MHz n (%/V) | Phase margin (deg) | Step settling (ns) | Bias noise (uV) |
|---|---|---|---|---|---|
| none | 0.941 | 0.586 | 71.2 | 355 | 8.22 |
| as drawn | 0.628 | 0.485 | 73.3 | 524 | 8.22 |
| 4 times | 0.821 | 0.414 | 76.1 | 773 | 8.22 |

Noise of the generator by part, at the modulator input (bias alone 8.22 uV):
| Part | Flicker (uV) | All (uV) |
|---|---|---|
| M1 | 2.97 | 4.05 |
| M3 | 1.48 | 2.02 |
| M4 | 5.77 | 6.14 |
| OA_b pair | 1.07 | 1.76 |
| OA_b load | 1.53 | 1.64 |
| Rx | 0.00 | 1.88 |
| the rest | 0.29 | 0.30 |

With the pair of standard nMOS (same sizes), at tt and 27 C: bias alone 9.51 uV, of which the pair 5.02 uV (4.67 uV flicker). OA_b's tail:
  ss, 0 C: VDS - Vdsat -127 mV, 1.806 uA, drain at 0.050 V
  ff, 0 C: VDS - Vdsat -129 mV, 2.570 uA, drain at 0.064 V

With M1, M3, M4, their cascodes and Rx doubled (Iref of six unit currents): unit current 1.973 uA, whole DAC 45.49 uA, bias alone 6.06 uV, element with bias 8.99 uV, 1 MHz ripple 0.393 (p) and 0.537 (n) %/V.
