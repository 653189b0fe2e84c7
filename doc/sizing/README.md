# Current source sizing

Every DAC element has a pMOS current source (sky130_fd_pr__pfet_01v8) and an nMOS current sink
(sky130_fd_pr__nfet_01v8). Each is a composite of W = 4 um, L = 2 um units, with s units in series in each chain
and p chains in parallel. All sources of one polarity share a gate voltage (vbp or vbn) and their drains are held
by cascodes, so the figure of merit is the spread of one composite's drain current at a common gate voltage. We
aim at sigma(dI/I) = 0.35 % at ss and 0 C, against the 0.5 % of the unit_mismatch row. Following finding DR3 of
the Design review of the DAC plan, the spread is probed at the source's own current of 2 uA, because mismatch
depends strongly on current density.

The VDS of a source is set by the cascode references, not by the source size. A longer chain runs at a higher
overdrive, so it matches better for its area but needs more of that VDS to stay saturated. The size is therefore
chosen on both counts: the spread at ss and 0 C, and the saturation margin of the drain-side unit at the VDS that
the bias study leaves at its highest-current point (ff and 0 C).

## Testbench

The kit's combined model library is used in its `_mm` sections, which draw a threshold offset for every instance,
scaled by 1/sqrt(l w mult). Every unit is therefore its own instance, never made through `m` or `mult`.

- A diode-connected replica composite fed by an ideal 2 uA source sets the common gate voltage.
- 20 copies of the composite share that gate. Each drain is held through a 0 V sense source at 0.5 V (nMOS) or
  at avdd - 0.5 V (pMOS), with avdd = 1.8 V. Bodies are tied to the source rail.
- One `.op` per run, with `.option seed=N` for N = 1 to 10.

The saturation bench uses the same replica at the kit's corner sections without mismatch (`ff` and `ss`), with one
copy per drain voltage: the bias study's VDS, 0.3 V, 0.5 V and 0.6 V. It reads each copy's current and the VDS and
Vdsat of its drain-side unit (`@m.xcopyN.xmc1u1.m<model>[vds]` and `[vdsat]`), as `doc/bias/headroom.py` does. A
composite is taken as saturated when that unit's VDS - Vdsat is positive.

For each run we take the standard deviation of the 20 copy currents over their mean. The RMS figure is the root
mean square of the 10 per-run values. The pooled figure is the standard deviation of all 200 currents, each
divided by its own run mean (it divides by 199 although the run means take out 10 degrees of freedom, so it reads
about 2 % below the RMS figure). Normalising to the run mean removes the replica's own draw. Gate voltage and
mean current are averages over the 10 runs.

## Results at ss, 0 C

### Square and 8 x 6 sizes

These are the rows of the first run (`--set squares`), which chose 8 x 6 for both polarities.

nMOS sink, drain at 0.5 V:

| size (s x p) | units | sigma RMS (%) | sigma pooled (%) | draws | vbn (V) | mean current (uA) |
| --- | --- | --- | --- | --- | --- | --- |
| 4 x 4 | 16 | 0.547 | 0.534 | 200 | 0.6738 | 1.985 |
| 5 x 5 | 25 | 0.455 | 0.445 | 200 | 0.6740 | 1.985 |
| 6 x 6 | 36 | 0.340 | 0.332 | 200 | 0.6742 | 1.991 |
| 7 x 7 | 49 | 0.297 | 0.291 | 200 | 0.6744 | 1.993 |
| 8 x 8 | 64 | 0.251 | 0.246 | 200 | 0.6745 | 1.995 |
| 9 x 9 | 81 | 0.231 | 0.226 | 200 | 0.6745 | 1.995 |
| 8 x 6 | 48 | 0.284 | 0.277 | 200 | 0.6924 | 1.993 |
| 6 x 8 | 48 | 0.318 | 0.311 | 200 | 0.6577 | 1.992 |

pMOS source, drain at avdd - 0.5 V:

| size (s x p) | units | sigma RMS (%) | sigma pooled (%) | draws | vbp (V) | mean current (uA) |
| --- | --- | --- | --- | --- | --- | --- |
| 4 x 4 | 16 | 0.572 | 0.559 | 200 | 0.5693 | 1.993 |
| 5 x 5 | 25 | 0.480 | 0.469 | 200 | 0.5688 | 1.997 |
| 6 x 6 | 36 | 0.352 | 0.344 | 200 | 0.5688 | 1.994 |
| 7 x 7 | 49 | 0.309 | 0.302 | 200 | 0.5688 | 1.994 |
| 8 x 8 | 64 | 0.263 | 0.257 | 200 | 0.5688 | 1.993 |
| 9 x 9 | 81 | 0.241 | 0.236 | 200 | 0.5687 | 1.994 |
| 8 x 6 | 48 | 0.293 | 0.286 | 200 | 0.5384 | 1.995 |
| 6 x 8 | 48 | 0.340 | 0.332 | 200 | 0.5960 | 1.992 |

For square sizes the spread falls close to 1/s. A least-squares fit of k/s gives k = 2.149 % (nMOS) and
2.248 % (pMOS). At the same 48 units, 8 in series by 6 in parallel beats 6 by 8, because the longer chain runs at
a higher overdrive and a lower gm/Id.

### Long chains

The second run (`--set chains`) probes chains of 10, 12 and 16 units, two in parallel, and 8 x 4, with 8 x 6
again as the reference. It gives the 8 x 6 figures of the first run again to the last digit. Its last run, at
commit 65f3585, gave every row of this table again exactly.

| size (s x p) | units | nMOS sigma RMS (%) | nMOS with one standard error (%) | vbn (V) | pMOS sigma RMS (%) | pMOS with one standard error (%) | vbp (V) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| 10 x 2 | 20 | 0.319 | 0.335 | 0.8009 | 0.302 | 0.317 | 0.3410 |
| 12 x 2 | 24 | 0.269 | 0.283 | 0.8212 | 0.254 | 0.267 | 0.3025 |
| 8 x 4 | 32 | 0.318 | 0.334 | 0.7203 | 0.318 | 0.334 | 0.4895 |
| 16 x 2 | 32 | 0.195 | 0.205 | 0.8569 | 0.182 | 0.191 | 0.2342 |
| 8 x 6 | 48 | 0.284 | 0.298 | 0.6924 | 0.293 | 0.308 | 0.5384 |

Every row has 200 draws, and the mean current is 1.991 to 1.997 uA. The pooled figures are in the run's table
(`chains.md`). At 32 units, 16 x 2 spreads 0.61 (nMOS) and 0.57 (pMOS) times as much as 8 x 4, because its
gm/Id is far lower. The 12 x 2 and 16 x 2 rows match the figures quoted in issue 8.

## Corner, temperature and drain voltage

| polarity | size | corner | temperature | VDS magnitude (V) | sigma RMS (%) | sigma pooled (%) | gate (V) | mean current (uA) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| nMOS | 6 x 6 | ss_mm | 0 C | 0.5 | 0.340 | 0.332 | 0.6742 | 1.991 |
| nMOS | 6 x 6 | tt_mm | 27 C | 0.5 | 0.317 | 0.310 | 0.6416 | 1.993 |
| nMOS | 8 x 6 | ss_mm | 0 C | 0.3 | 0.285 | 0.279 | 0.6924 | 1.983 |
| pMOS | 6 x 6 | ss_mm | 0 C | 0.5 | 0.352 | 0.344 | 0.5688 | 1.994 |
| pMOS | 6 x 6 | tt_mm | 27 C | 0.5 | 0.333 | 0.325 | 0.6186 | 1.994 |
| pMOS | 8 x 6 | ss_mm | 0 C | 0.3 | 0.293 | 0.286 | 0.5384 | 1.990 |
| nMOS | 10 x 2 | ss_mm | 0 C | 0.274 | 0.320 | 0.313 | 0.8009 | 1.981 |
| pMOS | 10 x 2 | ss_mm | 0 C | 0.349 | 0.289 | 0.283 | 0.3410 | 1.983 |

A given seed gives the same normalised draws at both corners and both drain voltages, so these comparisons are
paired. Going from ss at 0 C to tt at 27 C lowers the spread by 5 to 7 %, so ss at 0 C is the worse point.
Lowering the drain voltage magnitude from 0.5 V to 0.3 V leaves the 8 x 6 spread unchanged to 0.001 points. The
10 x 2 rows are at the VDS that the bias study leaves at ss and 0 C (next section). The nMOS row moves by 0.001
points against 0.5 V. The pMOS row reads 0.013 points lower, at a VSD where its drain-side unit is 2 mV out of
saturation.

## Saturation at the bias study's drain voltage

The pMOS VDS is M1's VSD, the `m1_vsd` figure of the bias bench on the extracted cell
(`doc/bias/runs/bias_extracted.txt`), because M1 is built like a source and has the same cascode. The figures
used here are the ones that `doc/bias/run_study.sh` wrote for the bias study's rerun on the 10 x 2 sources,
committed in 4944528. No run of the bias study records the sink's VDS, so the chains run reads it from the same
bench (`build/sky130/dac3/bias.spice`) on the compiled schematic, at the corner sections that
`doc/bias/headroom.py` uses, as the voltage of the node between the stand-in sink and its cascode. The lesser of
the two swing ends is taken. The schematic columns below come from the chains run at commit 65f3585 (see
Reproducing the tables).

| point | M1 VSD, extracted (V) | M1 VSD, schematic (V) | stand-in source VSD at vcm +/- 200 mV (V) | sink VDS at vcm +/- 200 mV (V) | unit current p / n (uA) |
| --- | --- | --- | --- | --- | --- |
| ff, 0 C | 0.3752 | 0.3743 | 0.3739 / 0.3753 | 0.2940 / 0.2915 | 2.258 / 2.245 |
| ss, 0 C | 0.3486 | 0.3495 | 0.3485 / 0.3496 | 0.2769 / 0.2745 | 1.812 / 1.804 |

Each composite is therefore checked at 0.375 V (pMOS) and 0.292 V (nMOS) at ff and 0 C, and at 0.349 V and
0.274 V at ss and 0 C. The first saturation check took the bias study's figures before its rerun, 0.401 V and
0.295 V at ff and 0 C and 0.387 V and 0.302 V at ss and 0 C. The pMOS drain voltage is now 26 mV (ff) and 38 mV
(ss) lower, and the nMOS one 3 mV and 28 mV lower. The stand-in's own source VSD is up to 1.3 mV below M1's at
ff and 0 C. Each check is made at 2 uA, and at ff and 0 C again at the bench's unit current at the low-resistance
corner of Rx, 2.258 uA (pMOS) and 2.245 uA (nMOS). The loss is the current at the bias study's VDS below the
current at 0.5 V (or 0.6 V) on the same gate.

pMOS source:

| size | VDS - Vdsat, ff 0 C, 2 uA (mV) | loss against 0.5 / 0.6 V (%) | VDS - Vdsat, ff 0 C, 2.258 uA (mV) | VDS - Vdsat, ss 0 C, 2 uA (mV) | loss against 0.5 / 0.6 V, ss 0 C (%) | loss at 0.3 V against 0.5 V, ss 0 C (%) |
| --- | --- | --- | --- | --- | --- | --- |
| 10 x 2 | 29 | 0.32 / 0.38 | 11 | -2 | 0.72 / 0.78 | 2.68 |
| 12 x 2 | -2 | 0.58 / 0.64 | -22 | -33 | 1.40 / 1.47 | 4.46 |
| 8 x 4 | 139 | 0.11 / 0.16 | 128 | 110 | 0.15 / 0.20 | 0.30 |
| 16 x 2 | -55 | 1.86 / 1.94 | -78 | -87 | 3.75 / 3.85 | 8.53 |
| 8 x 6 | 170 | 0.09 / 0.14 | 162 | 142 | 0.12 / 0.17 | 0.22 |

nMOS sink:

| size | VDS - Vdsat, ff 0 C, 2 uA (mV) | loss against 0.5 / 0.6 V (%) | VDS - Vdsat, ff 0 C, 2.245 uA (mV) | VDS - Vdsat, ss 0 C, 2 uA (mV) | loss against 0.5 / 0.6 V, ss 0 C (%) | loss at 0.3 V against 0.5 V, ss 0 C (%) |
| --- | --- | --- | --- | --- | --- | --- |
| 10 x 2 | 91 | 0.40 / 0.53 | 83 | 71 | 0.47 / 0.60 | 0.37 |
| 12 x 2 | 75 | 0.36 / 0.48 | 66 | 54 | 0.45 / 0.56 | 0.34 |
| 8 x 4 | 144 | 0.50 / 0.69 | 139 | 125 | 0.55 / 0.74 | 0.46 |
| 16 x 2 | 46 | 0.35 / 0.44 | 36 | 25 | 0.49 / 0.58 | 0.32 |
| 8 x 6 | 158 | 0.53 / 0.74 | 155 | 139 | 0.58 / 0.79 | 0.50 |

**The pMOS 10 x 2, the size in the kit, is out of saturation at ss and 0 C.** At 2 uA and 0.349 V its drain-side
unit sits 2 mV below Vdsat, and the composite carries 0.72 % less than at 0.5 V. At ff and 0 C it keeps 29 mV at
2 uA and 11 mV at the bench's 2.258 uA. The first check, at the bias study's VSD before its rerun, gave it 55, 36
and 35 mV. The bench itself runs the unit at 1.81 uA at ss and 0 C, and `doc/bias/headroom.py` reads 11 and 12 mV
on the stand-in's drain-side unit there (`doc/bias/runs/headroom_ss_0.md`), so the 2 uA check is the harder of the
two. Either way the pMOS source has almost no margin left at 0 C. The design was not changed here.

The stand-in element of the bias bench is now a 10 x 2 composite. The 10 x 2 margins at the bench's unit current at
ff and 0 C (11 mV pMOS, 83 mV nMOS) agree within 3 mV with what `doc/bias/headroom.py` read on the stand-in
(`doc/bias/runs/headroom_ff_0.md`, 8 and 10 mV for the source, 84 and 82 mV for the sink at the two swing ends),
so the replica bench and the bias bench agree. The first check made the same comparison on the 8 x 6 rows (188 and
157 mV against 186 and 157 mV) and agreed within 2 mV.

The long pMOS chains run at a VSG of 1.46 to 1.57 V at ss and 0 C, and the drain-side unit gets a small share of
the 0.35 to 0.38 V. The 16 x 2 and 12 x 2 pMOS are out of saturation at every point. The nMOS units run near weak
inversion (Vdsat 51 to 73 mV), and every nMOS size is saturated by 25 mV or more. The nMOS loss of 0.35 to 0.58 %
against 0.5 V comes mostly from the composite's output conductance. At ff and 0 C and 2 uA it falls as the chains
get longer. At the bench's unit current and at ss and 0 C, where the 16 x 2 keeps 36 and 25 mV, it loses as much
as the 10 x 2 or more. The pMOS loss at 0.3 V against 0.5 V at ss and 0 C matches the 4.5 % (12 x 2) and 8.5 %
(16 x 2) quoted in issue 8.

## Hand estimate

Each unit's threshold offset in the model card has sigma = sw_mm_vth0 / sqrt(l w), and the nMOS card scales it by
the geometry factor of its delvto line. That gives 1.254 mV (nMOS) and 2.070 mV (pMOS) for one 4 um by 2 um unit.
A composite of N units then has sigma(dI/I) = (gm/Id) sigma_VT / sqrt(N), with gm/Id taken from a second,
mismatch-free run of the diode-connected composite at 2 uA and 2.02 uA (ss, 0 C).

| polarity | size | gm/Id (1/V) | hand estimate (%) | Monte Carlo RMS (%) | ratio |
| --- | --- | --- | --- | --- | --- |
| nMOS | 8 x 6 | 15.41 | 0.279 | 0.284 | 1.02 |
| pMOS | 8 x 6 | 9.00 | 0.269 | 0.293 | 1.09 |
| nMOS | 10 x 2 | 9.52 | 0.267 | 0.319 | 1.19 |
| pMOS | 10 x 2 | 5.03 | 0.233 | 0.302 | 1.30 |

The estimate is a lower bound, since the units of a chain do not weigh equally. The probe lies within 10 % of it
for 8 x 6, but 19 % (nMOS) and 30 % (pMOS) above it for 10 x 2, so for the long chains the estimate is no check of
the Monte Carlo figure.

## Chosen sizes

| polarity | size | units | sigma RMS at ss, 0 C (%) | with one standard error (%) | VDS - Vdsat at ff, 0 C (mV) | loss against 0.5 V (%) |
| --- | --- | --- | --- | --- | --- | --- |
| nMOS sink | 10 x 2 | 20 | 0.319 | 0.335 | 91 (83 at 2.245 uA) | 0.40 |
| pMOS source | 10 x 2 | 20 | 0.302 | 0.317 | 29 (11 at 2.258 uA) | 0.32 |

We take the smallest size (fewest units) that meets 0.35 % at ss and 0 C with one standard error added, whose
drain-side unit is saturated at ff and 0 C at 2 uA and the VDS of the previous section, and that has an even number
of chains, since the array places each element's chains in mirrored halves. One standard error is 5.1 % of the
figure, because 10 runs of 20 copies leave 190 degrees of freedom. The rule picks 10 x 2 for both polarities, 20
units against the 48 of 8 x 6. The 10 x 2 meets the spread at the VDS of ss and 0 C too (0.320 % nMOS, 0.289 %
pMOS). The nMOS 10 x 2 is saturated at every point checked, by 71 mV or more. The pMOS 10 x 2 is not. It is 2 mV
out of saturation at ss and 0 C at 2 uA, and the rule picks it only because it checks saturation at ff and 0 C.

Note that the nMOS 10 x 2 meets the limit by only 0.015 points with the standard error added. Of the two shapes
named in issue 8, 12 x 2 meets it by far more (0.283 % nMOS, 0.267 % pMOS) in 24 units, but its pMOS is out of
saturation at every point (2 mV at ff and 0 C at 2 uA, 33 mV at ss and 0 C), and so is the 16 x 2 pMOS. A 12 x 2
sink passes both tests with more room on the spread and 75 mV of margin (54 mV at ss and 0 C), at four more units.
The kit file holds 10 x 2 (`source_series` and `source_parallel` in `src/mudbrick/kits/sky130.toml`), drawn as
folded chains in `dac3_core` (`doc/dac3.rst`).

The first run chose 8 x 6 by the same mismatch rule, without the saturation check, from the square sizes and
8 x 6 and 6 x 8. The nMOS 6 x 6 read 0.340 % there, but 0.357 % with one standard error, 0.351 % by the hand
estimate and 0.358 % by the fit, so it was not taken.

| polarity | size | units | sigma RMS at ss, 0 C (%) | with one standard error (%) |
| --- | --- | --- | --- | --- |
| nMOS sink | 8 x 6 | 48 | 0.284 | 0.298 |
| pMOS source | 8 x 6 | 48 | 0.293 | 0.308 |

The kit models mismatch of these two devices as a threshold offset only, so the figures hold no current-factor
mismatch.

## Reproducing the tables

Every number above was produced by one of two commands, run from the repository root with ngspice 45. The first
made the square and 8 x 6 / 6 x 8 rows, the tt rows, the 8 x 6 rows at 0.3 V and the 8 x 6 hand estimate. It was
run before the script had `--set`, and `--set squares`, the default, runs the same cases:

```
PDK_ROOT=<kit root> python3 doc/sizing/run_probe.py --set squares --jobs 6 --seeds 10
```

The second made the long-chain rows, the 10 x 2 rows at the bias study's VDS, the drain voltages, the saturation
tables, the 10 x 2 hand estimate and the present choice. It needs `make compile` first, for the bias bench and the
schematic of `dac3_bias`. Its last run was at commit 65f3585, in a fresh clone built with `make compile`, and its
printed table is kept as `chains.md`.

```
PDK_ROOT=<kit root> .venv/bin/python doc/sizing/run_probe.py --set chains --jobs 3 --seeds 10
```

The first command was not rerun after the bias study's rerun, since none of its rows depends on the bias study.

Runs are written under `mcprobe` in the system temporary folder unless a folder is given. The script writes a
`.spiceinit` into every run folder (`set ngbehavior=hsa`, `set ng_nomodcheck`, `set num_threads=1`). Without hsa
mode the same deck gives other currents, so the `.spiceinit` must sit beside any deck run by hand.
`source_mc.spice` is the nMOS 8 x 6 deck for seed 1, as written by `run_probe.py --deck nmos 8 6`. Run in a
folder with that `.spiceinit` and PDK_ROOT set, it gives exactly the currents of seed 1 of the 8 x 6 nMOS row.

The runs of the first command, each one single-threaded ngspice process, six at a time:

- 16 cases at ss_mm and 0 C (both polarities, s x s for s = 4 to 9, and 8 x 6 and 6 x 8), seeds 1 to 10
- 2 cases at tt_mm and 27 C (both polarities, 6 x 6), seeds 1 to 10
- 2 cases at a drain voltage magnitude of 0.3 V (the chosen sizes), seeds 1 to 10
- a repeat of seed 1 for 4 x 4 of each polarity, which gave every current again exactly
- the two mismatch-free gm/Id runs of the hand estimate

The script fails on any ngspice error or warning line, a missing, unreadable or non-positive value, a nonzero exit
code and a run that did not start in hsa mode. It also checks that the 20 currents of every run differ and that
no two seeds give the same currents. None of these tripped. The slowest run (pMOS 9 x 9) took 25 s, and the whole
set takes about 15 minutes.

The runs of the second command, three at a time:

- 10 cases at ss_mm and 0 C (both polarities, 10 x 2, 12 x 2, 8 x 4, 16 x 2 and 8 x 6), seeds 1 to 10
- 2 cases of the chosen sizes at the VDS of ss and 0 C, seeds 1 to 10
- 2 runs of the bias bench on the schematic, at ff and at ss, both at 0 C
- 30 saturation runs: each of the 5 sizes of each polarity at ff and ss at 2 uA, and at ff at the bench's unit
  current
- the two mismatch-free gm/Id runs of the hand estimate of the chosen sizes

The same failure checks apply. The saturation runs also fail on a missing or non-positive current, VDS or Vdsat,
and the bench runs on a missing or garbled voltage. A size without a saturation margin fails the choice rather
than being passed over. None of these tripped. Before the bias study's rerun the command was run twice and gave
every figure again exactly, with the slowest Monte Carlo run at 41 s and the whole set at 17 to 20 minutes. The
run at 65f3585 gave every figure that does not depend on the bias study's VDS again exactly (the Monte Carlo
rows at 0.5 V, the gate voltages, the margins and losses at 0.3 V at 2 uA and the hand estimates). The figures
that changed are the drain voltages, the saturation tables, the 10 x 2 rows at the VDS of ss and 0 C and the
margins of the choice. That run took 8 min 53 s, with the slowest Monte Carlo run at 16 s, on a machine shared
with other jobs.

Not run: Monte Carlo at the ff, sf and fs corners and the global process variation of the `mc` section,
temperatures other than 0 C and 27 C, tt at sizes other than 6 x 6, more than 10 seeds, a lone unit, the cascodes,
and layout parasitics and gradients. The saturation check was not run at the sf and fs corners, at 27 C or 85 C, or
on the extracted cell, and not at the bench's own unit current at ss and 0 C. The bias bench was run with its
present 10 x 2 stand-in only, not with a 12 x 2 or 16 x 2 one, whose generator replica would carry that size too.
The hand estimate was not run for 12 x 2 or 16 x 2. The unit_mismatch row of the specification, on the extracted
DAC, is not built yet.
