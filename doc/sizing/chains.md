bias bench at ff 0 C: M1 VSD 0.4003 V on the schematic, 0.4012 V recorded on the extracted cell; stand-in source VSD 0.3997 / 0.4011 V, sink VDS 0.2976 / 0.2951 V at vcm + 200 / - 200 mV; unit currents 2.265 / 2.265 uA
bias bench at ss 0 C: M1 VSD 0.3883 V on the schematic, 0.3874 V recorded on the extracted cell; stand-in source VSD 0.3870 / 0.3882 V, sink VDS 0.3042 / 0.3017 V at vcm + 200 / - 200 mV; unit currents 1.822 / 1.823 uA

nMOS, ss_mm, 0 C, |VDS| = 0.5 V

| size (s x p) | units | sigma RMS (%) | sigma pooled (%) | draws | gate (V) | mean current (uA) |
| --- | --- | --- | --- | --- | --- | --- |
| 10 x 2 | 20 | 0.319 | 0.312 | 200 | 0.8009 | 1.991 |
| 12 x 2 | 24 | 0.269 | 0.263 | 200 | 0.8212 | 1.992 |
| 8 x 4 | 32 | 0.318 | 0.311 | 200 | 0.7203 | 1.991 |
| 16 x 2 | 32 | 0.195 | 0.190 | 200 | 0.8569 | 1.993 |
| 8 x 6 | 48 | 0.284 | 0.277 | 200 | 0.6924 | 1.993 |

nMOS 10 x 2 ss_mm 0 C |VDS| = 0.302 V: sigma RMS 0.320 %, pooled 0.313 %, gate 0.8009 V, mean 1.983 uA

nMOS saturation, no mismatch, drain-side unit

| size (s x p) | corner | temperature | current (uA) | VDS (V) | unit VDS (V) | unit Vdsat (V) | VDS - Vdsat (mV) | loss against 0.5 V (%) | loss against 0.6 V (%) | margin at 0.3 V (mV) | loss at 0.3 V against 0.5 V (%) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 10 x 2 | ff | 0 C | 1.986 | 0.295 | 0.164 | 0.069 | 94 | 0.39 | 0.52 | 99 | 0.37 |
| 10 x 2 | ff | 0 C | 2.248 | 0.295 | 0.158 | 0.072 | 85 | 0.39 | 0.52 | 90 | 0.38 |
| 10 x 2 | ss | 0 C | 1.985 | 0.302 | 0.169 | 0.070 | 99 | 0.36 | 0.49 | 97 | 0.37 |
| 12 x 2 | ff | 0 C | 1.987 | 0.295 | 0.148 | 0.070 | 78 | 0.35 | 0.47 | 83 | 0.34 |
| 12 x 2 | ff | 0 C | 2.249 | 0.295 | 0.141 | 0.073 | 68 | 0.37 | 0.48 | 73 | 0.35 |
| 12 x 2 | ss | 0 C | 1.987 | 0.302 | 0.152 | 0.070 | 82 | 0.33 | 0.44 | 80 | 0.34 |
| 8 x 4 | ff | 0 C | 1.983 | 0.295 | 0.203 | 0.056 | 147 | 0.49 | 0.68 | 152 | 0.47 |
| 8 x 4 | ff | 0 C | 2.246 | 0.295 | 0.200 | 0.058 | 142 | 0.48 | 0.67 | 147 | 0.46 |
| 8 x 4 | ss | 0 C | 1.983 | 0.302 | 0.209 | 0.056 | 153 | 0.46 | 0.65 | 151 | 0.46 |
| 16 x 2 | ff | 0 C | 1.988 | 0.295 | 0.120 | 0.070 | 49 | 0.34 | 0.42 | 54 | 0.32 |
| 16 x 2 | ff | 0 C | 2.250 | 0.295 | 0.111 | 0.073 | 38 | 0.38 | 0.46 | 43 | 0.35 |
| 16 x 2 | ss | 0 C | 1.988 | 0.302 | 0.124 | 0.071 | 53 | 0.31 | 0.40 | 51 | 0.32 |
| 8 x 6 | ff | 0 C | 1.983 | 0.295 | 0.212 | 0.051 | 161 | 0.52 | 0.73 | 166 | 0.50 |
| 8 x 6 | ff | 0 C | 2.245 | 0.295 | 0.209 | 0.052 | 157 | 0.51 | 0.72 | 162 | 0.49 |
| 8 x 6 | ss | 0 C | 1.982 | 0.302 | 0.218 | 0.051 | 167 | 0.49 | 0.70 | 165 | 0.50 |

nMOS smallest size within 0.35 % by one standard error, with an even chain count, saturated at ff 0 C: 10 x 2 (20 units, 0.319 %, 0.335 % with one standard error)
nMOS hand estimate for 10 x 2: gm/Id 9.52 /V, sigma VT of a unit 1.254 mV, sigma 0.267 %, Monte Carlo over hand 1.19

pMOS, ss_mm, 0 C, |VDS| = 0.5 V

| size (s x p) | units | sigma RMS (%) | sigma pooled (%) | draws | gate (V) | mean current (uA) |
| --- | --- | --- | --- | --- | --- | --- |
| 10 x 2 | 20 | 0.302 | 0.295 | 200 | 0.3410 | 1.997 |
| 12 x 2 | 24 | 0.254 | 0.248 | 200 | 0.3025 | 1.997 |
| 8 x 4 | 32 | 0.318 | 0.310 | 200 | 0.4895 | 1.997 |
| 16 x 2 | 32 | 0.182 | 0.177 | 200 | 0.2342 | 1.997 |
| 8 x 6 | 48 | 0.293 | 0.286 | 200 | 0.5384 | 1.995 |

pMOS 10 x 2 ss_mm 0 C |VDS| = 0.387 V: sigma RMS 0.298 %, pooled 0.292 %, gate 0.3410 V, mean 1.992 uA

pMOS saturation, no mismatch, drain-side unit

| size (s x p) | corner | temperature | current (uA) | VDS (V) | unit VDS (V) | unit Vdsat (V) | VDS - Vdsat (mV) | loss against 0.5 V (%) | loss against 0.6 V (%) | margin at 0.3 V (mV) | loss at 0.3 V against 0.5 V (%) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 10 x 2 | ff | 0 C | 1.992 | 0.401 | 0.172 | 0.117 | 55 | 0.17 | 0.23 | -44 | 2.39 |
| 10 x 2 | ff | 0 C | 2.254 | 0.401 | 0.160 | 0.124 | 36 | 0.25 | 0.31 | -63 | 3.46 |
| 10 x 2 | ss | 0 C | 1.990 | 0.387 | 0.155 | 0.119 | 35 | 0.27 | 0.33 | -50 | 2.68 |
| 12 x 2 | ff | 0 C | 1.990 | 0.401 | 0.142 | 0.118 | 24 | 0.28 | 0.34 | -74 | 4.03 |
| 12 x 2 | ff | 0 C | 2.249 | 0.401 | 0.129 | 0.126 | 3 | 0.46 | 0.53 | -94 | 5.53 |
| 12 x 2 | ss | 0 C | 1.986 | 0.387 | 0.125 | 0.121 | 4 | 0.48 | 0.54 | -80 | 4.46 |
| 8 x 4 | ff | 0 C | 1.994 | 0.401 | 0.253 | 0.088 | 165 | 0.08 | 0.13 | 64 | 0.29 |
| 8 x 4 | ff | 0 C | 2.258 | 0.401 | 0.246 | 0.093 | 153 | 0.08 | 0.13 | 53 | 0.34 |
| 8 x 4 | ss | 0 C | 1.993 | 0.387 | 0.237 | 0.090 | 147 | 0.09 | 0.14 | 61 | 0.30 |
| 16 x 2 | ff | 0 C | 1.977 | 0.401 | 0.094 | 0.124 | -30 | 0.92 | 1.01 | -126 | 7.89 |
| 16 x 2 | ff | 0 C | 2.222 | 0.401 | 0.083 | 0.137 | -54 | 1.61 | 1.74 | -151 | 10.03 |
| 16 x 2 | ss | 0 C | 1.963 | 0.387 | 0.081 | 0.131 | -51 | 1.61 | 1.70 | -133 | 8.53 |
| 8 x 6 | ff | 0 C | 1.994 | 0.401 | 0.273 | 0.076 | 196 | 0.07 | 0.12 | 96 | 0.21 |
| 8 x 6 | ff | 0 C | 2.258 | 0.401 | 0.267 | 0.080 | 188 | 0.07 | 0.12 | 87 | 0.23 |
| 8 x 6 | ss | 0 C | 1.994 | 0.387 | 0.257 | 0.078 | 180 | 0.08 | 0.13 | 93 | 0.22 |

pMOS smallest size within 0.35 % by one standard error, with an even chain count, saturated at ff 0 C: 10 x 2 (20 units, 0.302 %, 0.317 % with one standard error)
pMOS hand estimate for 10 x 2: gm/Id 5.03 /V, sigma VT of a unit 2.070 mV, sigma 0.233 %, Monte Carlo over hand 1.30

slowest Monte Carlo run: nmos_s12_p2_ss_mm_t0_vds0.5, 41.4 s
