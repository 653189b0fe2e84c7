| Check | Estimate or first run | Simulation | Ratio | Within |
|---|---|---|---|---|
| unit current (uA), vref / Rx / 3 against the operating point | 2 | 1.965 | 0.983 | yes |
| loop unity gain (MHz), gm_a gm1 Rx / (2 pi C_vbp) against AC | 0.8304 | 0.9677 | 1.165 | yes |
| 1 MHz ripple of the unit current (%/V), AC against the transient bench | 2.776 | 2.769 | 0.998 | yes |
| 1 MHz ripple of the unit current (%/V), gm/Id times the VSG ripple against AC | 0.7285 | 2.769 | 3.801 | NO |
| Rx thermal noise at the input (uV), by formula against .noise | 1.918 | 1.877 | 0.978 | yes |

Operating point: vcp 0.168 V, vcn 0.979 V, source composite VSD 0.452 V, sink composite VDS 0.297 V, kick 0.28 mV.

gm/Id of M1 4.41 /V at 5.966 uA, gm_a 24.00 uS, C_vbp 12.17 pF, Rx 100.57 kohm.

The capacitive divider at vbp, C_g / (C_a + C_g) = 13.0 fF / 12.18 pF, gives 0.00106 of the avdd ripple across VSG, against 0.00165 in the AC run. In the same run avdd - da carries 0.0279 and vx 0.016 of the ripple.
