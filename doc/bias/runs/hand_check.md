| Check | Estimate or first run | Simulation | Ratio | Within |
|---|---|---|---|---|
| unit current (uA), vref / Rx / 3 against the operating point | 2 | 1.985 | 0.993 | yes |
| loop unity gain (MHz), gm_a gm1 Rx / (2 pi C_vbp) against AC | 0.8367 | 0.9463 | 1.131 | yes |
| 1 MHz ripple of the unit current (%/V), AC against the transient bench | 0.7964 | 0.7967 | 1.000 | yes |
| 1 MHz ripple of the unit current (%/V), gm/Id times the VSG ripple against AC | 0.9079 | 0.7967 | 0.877 | yes |
| Rx thermal noise at the input (uV), by formula against .noise | 1.918 | 1.867 | 0.973 | yes |

gm/Id of M1 8.71 /V at 5.997 uA, gm_a 20.52 uS, C_vbp 20.39 pF, Rx 100.04 kohm.

The capacitive divider at vbp, C_g / (C_a + C_g) = 5.5 fF / 20.39 pF, gives 0.000271 of the avdd ripple across VSG, against 0.00104 in the AC run.
