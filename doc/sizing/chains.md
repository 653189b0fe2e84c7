Printed by `PDK_ROOT=$PDK_ROOT .venv/bin/python doc/sizing/run_probe.py RUNDIR --set chains --jobs 3 --seeds 10` at
commit 65f3585, in a clone built with `make compile`. The lines after this paragraph are the script's output
unchanged (`table.md` of the run folder).

bias bench at ff 0 C: M1 VSD 0.3743 V on the schematic, 0.3752 V recorded on the extracted cell; stand-in source VSD 0.3739 / 0.3753 V, sink VDS 0.2940 / 0.2915 V at vcm + 200 / - 200 mV; unit currents 2.258 / 2.245 uA
bias bench at ss 0 C: M1 VSD 0.3495 V on the schematic, 0.3486 V recorded on the extracted cell; stand-in source VSD 0.3485 / 0.3496 V, sink VDS 0.2769 / 0.2745 V at vcm + 200 / - 200 mV; unit currents 1.812 / 1.804 uA

nMOS, ss_mm, 0 C, |VDS| = 0.5 V

| size (s x p) | units | sigma RMS (%) | sigma pooled (%) | draws | gate (V) | mean current (uA) |
| --- | --- | --- | --- | --- | --- | --- |
| 10 x 2 | 20 | 0.319 | 0.312 | 200 | 0.8009 | 1.991 |
| 12 x 2 | 24 | 0.269 | 0.263 | 200 | 0.8212 | 1.992 |
| 8 x 4 | 32 | 0.318 | 0.311 | 200 | 0.7203 | 1.991 |
| 16 x 2 | 32 | 0.195 | 0.190 | 200 | 0.8569 | 1.993 |
| 8 x 6 | 48 | 0.284 | 0.277 | 200 | 0.6924 | 1.993 |

nMOS 10 x 2 ss_mm 0 C |VDS| = 0.274 V: sigma RMS 0.320 %, pooled 0.313 %, gate 0.8009 V, mean 1.981 uA

nMOS saturation, no mismatch, drain-side unit

| size (s x p) | corner | temperature | current (uA) | VDS (V) | unit VDS (V) | unit Vdsat (V) | VDS - Vdsat (mV) | loss against 0.5 V (%) | loss against 0.6 V (%) | margin at 0.3 V (mV) | loss at 0.3 V against 0.5 V (%) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 10 x 2 | ff | 0 C | 1.985 | 0.292 | 0.161 | 0.069 | 91 | 0.40 | 0.53 | 99 | 0.37 |
| 10 x 2 | ff | 0 C | 2.229 | 0.292 | 0.155 | 0.072 | 83 | 0.40 | 0.53 | 91 | 0.38 |
| 10 x 2 | ss | 0 C | 1.983 | 0.274 | 0.141 | 0.070 | 71 | 0.47 | 0.60 | 97 | 0.37 |
| 12 x 2 | ff | 0 C | 1.987 | 0.292 | 0.145 | 0.070 | 75 | 0.36 | 0.48 | 83 | 0.34 |
| 12 x 2 | ff | 0 C | 2.230 | 0.292 | 0.138 | 0.072 | 66 | 0.38 | 0.49 | 74 | 0.35 |
| 12 x 2 | ss | 0 C | 1.985 | 0.274 | 0.125 | 0.071 | 54 | 0.45 | 0.56 | 80 | 0.34 |
| 8 x 4 | ff | 0 C | 1.983 | 0.292 | 0.200 | 0.056 | 144 | 0.50 | 0.69 | 152 | 0.47 |
| 8 x 4 | ff | 0 C | 2.226 | 0.292 | 0.197 | 0.058 | 139 | 0.49 | 0.68 | 147 | 0.46 |
| 8 x 4 | ss | 0 C | 1.981 | 0.274 | 0.181 | 0.057 | 125 | 0.55 | 0.74 | 151 | 0.46 |
| 16 x 2 | ff | 0 C | 1.988 | 0.292 | 0.117 | 0.070 | 46 | 0.35 | 0.44 | 54 | 0.32 |
| 16 x 2 | ff | 0 C | 2.231 | 0.292 | 0.109 | 0.073 | 36 | 0.40 | 0.48 | 44 | 0.35 |
| 16 x 2 | ss | 0 C | 1.985 | 0.274 | 0.097 | 0.071 | 25 | 0.49 | 0.58 | 51 | 0.32 |
| 8 x 6 | ff | 0 C | 1.983 | 0.292 | 0.209 | 0.051 | 158 | 0.53 | 0.74 | 166 | 0.50 |
| 8 x 6 | ff | 0 C | 2.226 | 0.292 | 0.207 | 0.052 | 155 | 0.52 | 0.73 | 162 | 0.49 |
| 8 x 6 | ss | 0 C | 1.980 | 0.274 | 0.190 | 0.051 | 139 | 0.58 | 0.79 | 165 | 0.50 |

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

pMOS 10 x 2 ss_mm 0 C |VDS| = 0.349 V: sigma RMS 0.289 %, pooled 0.283 %, gate 0.3410 V, mean 1.983 uA

pMOS saturation, no mismatch, drain-side unit

| size (s x p) | corner | temperature | current (uA) | VDS (V) | unit VDS (V) | unit Vdsat (V) | VDS - Vdsat (mV) | loss against 0.5 V (%) | loss against 0.6 V (%) | margin at 0.3 V (mV) | loss at 0.3 V against 0.5 V (%) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 10 x 2 | ff | 0 C | 1.989 | 0.375 | 0.147 | 0.118 | 29 | 0.32 | 0.38 | -44 | 2.39 |
| 10 x 2 | ff | 0 C | 2.241 | 0.375 | 0.135 | 0.125 | 11 | 0.48 | 0.55 | -62 | 3.43 |
| 10 x 2 | ss | 0 C | 1.981 | 0.349 | 0.119 | 0.121 | -2 | 0.72 | 0.78 | -50 | 2.68 |
| 12 x 2 | ff | 0 C | 1.984 | 0.375 | 0.118 | 0.120 | -2 | 0.58 | 0.64 | -74 | 4.03 |
| 12 x 2 | ff | 0 C | 2.231 | 0.375 | 0.106 | 0.128 | -22 | 0.96 | 1.03 | -94 | 5.49 |
| 12 x 2 | ss | 0 C | 1.967 | 0.349 | 0.093 | 0.126 | -33 | 1.40 | 1.47 | -80 | 4.46 |
| 8 x 4 | ff | 0 C | 1.993 | 0.375 | 0.227 | 0.088 | 139 | 0.11 | 0.16 | 64 | 0.29 |
| 8 x 4 | ff | 0 C | 2.250 | 0.375 | 0.220 | 0.093 | 128 | 0.11 | 0.17 | 53 | 0.34 |
| 8 x 4 | ss | 0 C | 1.992 | 0.349 | 0.199 | 0.090 | 110 | 0.15 | 0.20 | 61 | 0.30 |
| 16 x 2 | ff | 0 C | 1.958 | 0.375 | 0.076 | 0.131 | -55 | 1.86 | 1.94 | -126 | 7.89 |
| 16 x 2 | ff | 0 C | 2.187 | 0.375 | 0.067 | 0.146 | -78 | 2.89 | 3.02 | -150 | 9.98 |
| 16 x 2 | ss | 0 C | 1.920 | 0.349 | 0.059 | 0.146 | -87 | 3.75 | 3.85 | -133 | 8.53 |
| 8 x 6 | ff | 0 C | 1.993 | 0.375 | 0.247 | 0.077 | 170 | 0.09 | 0.14 | 96 | 0.21 |
| 8 x 6 | ff | 0 C | 2.250 | 0.375 | 0.242 | 0.080 | 162 | 0.10 | 0.15 | 87 | 0.23 |
| 8 x 6 | ss | 0 C | 1.993 | 0.349 | 0.219 | 0.078 | 142 | 0.12 | 0.17 | 93 | 0.22 |

pMOS smallest size within 0.35 % by one standard error, with an even chain count, saturated at ff 0 C: 10 x 2 (20 units, 0.302 %, 0.317 % with one standard error)
pMOS hand estimate for 10 x 2: gm/Id 5.03 /V, sigma VT of a unit 2.070 mV, sigma 0.233 %, Monte Carlo over hand 1.30

slowest Monte Carlo run: pmos_s8_p6_ss_mm_t0_vds0.5, 16.3 s
