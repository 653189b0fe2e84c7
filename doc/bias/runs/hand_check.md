| Check | Estimate or first run | Simulation | Ratio | Within |
|---|---|---|---|---|
| unit current (uA), vref / Rx / 3 against the operating point | 2 | 1.973 | 0.986 | yes |
| loop unity gain (MHz), gm_a gm1 Rx / (2 pi C_vbp) against AC | 1.992 | 2.026 | 1.017 | yes |
| 1 MHz ripple of the unit current (%/V), AC against the transient bench | 0.6281 | 0.6323 | 1.007 | yes |
| 1 MHz ripple of the unit current (%/V), the source alone driven by the ripple of avdd, vbp and vcp against AC | 0.6326 | 0.6323 | 1.000 | yes |
| Rx thermal noise at the input (uV), by formula against .noise | 1.918 | 1.876 | 0.978 | yes |

Operating point: vcp 0.259 V, vcn 0.982 V, source composite VSD 0.377 V, sink composite VDS 0.299 V, kick 0.25 mV.

gm/Id of M1 4.74 /V at 5.995 uA, gm_a 44.79 uS, C_vbp 10.17 pF, Rx 100.08 kohm.

The source alone moves by 0.362 %/V at 1 MHz when vbp and vcp follow avdd exactly, by 1.32 %/V from the VSG ripple of the closed run alone and by 0.458 %/V from vcp's lag behind avdd alone.

The capacitive divider at vbp, C_g / (C_a + C_g) = 8.2 fF / 10.18 pF, gives 0.00081 of the avdd ripple across VSG, against 0.00283 in the AC run. In the same run avdd - da carries 0.0225 and vx 0.00439 of the ripple.
