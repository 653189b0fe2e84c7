Start-up without the leaker (Xmsl1, Xmsl2 left out), tt, 27 C:
  fast_p_ua = 9.225e-07
  fast_n_ua = 1.23e-06
  slow_p_ua = 9.259e-07
  slow_n_ua = 1.231e-06

| Decoupling | 1 MHz p (%/V) | 1 MHz n (%/V) | Phase margin (deg) | Step settling (ns) | Bias noise (uV) |
|---|---|---|---|---|---|
| none | 0.943 | 0.660 | 80.5 | 509 | 10.52 |
| as drawn | 0.796 | 0.590 | 80.9 | 532 | 10.52 |
| 4 times | 0.794 | 0.543 | 81.6 | 620 | 10.52 |
