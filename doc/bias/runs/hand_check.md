| Check | Estimate or first run | Simulation | Ratio | Within |
|---|---|---|---|---|
| unit current (uA), vref / Rx / 3 against the operating point | 2 | 1.985 | 0.993 | yes |
| loop unity gain (MHz), gm_a gm1 Rx / (2 pi C_vbp) against AC | 1.027 | 1.116 | 1.087 | yes |
| 1 MHz ripple of the unit current (%/V), AC against the transient bench | 0.9218 | 0.922 | 1.000 | yes |
| 1 MHz ripple of the unit current (%/V), gm/Id times the VSG ripple against AC | 1.12 | 0.922 | 0.823 | yes |
| Rx thermal noise at the input (uV), by formula against .noise | 1.918 | 1.867 | 0.973 | yes |

Operating point: vcp 0.218 V, vcn 1.001 V, source composite VSD 0.410 V, sink composite VDS 0.315 V, kick 0.33 mV.

gm/Id of M1 8.71 /V at 5.997 uA, gm_a 25.17 uS, C_vbp 20.39 pF, Rx 100.05 kohm.

The capacitive divider at vbp, C_g / (C_a + C_g) = 4.2 fF / 20.39 pF, gives 0.000205 of the avdd ripple across VSG, against 0.00129 in the AC run. In the same run avdd - da carries 0.0157 and vx 0.00614 of the ripple.
