# Current source sizing

Every DAC element has a pMOS current source (sky130_fd_pr__pfet_01v8) and an nMOS current sink
(sky130_fd_pr__nfet_01v8). Each is a composite of W = 4 um, L = 2 um units, with s units in series in each chain
and p chains in parallel. All sources of one polarity share a gate voltage (vbp or vbn) and their drains are held
by cascodes, so the figure of merit is the spread of one composite's drain current at a common gate voltage. We
aim at sigma(dI/I) = 0.35 % at ss and 0 C, against the 0.5 % of the unit_mismatch row. Following finding DR3 of
the Design review of the DAC plan, the spread is probed at the source's own current of 2 uA, because mismatch
depends strongly on current density.

## Testbench

The kit's combined model library is used in its `_mm` sections, which draw a threshold offset for every instance,
scaled by 1/sqrt(l w mult). Every unit is therefore its own instance, never made through `m` or `mult`.

- A diode-connected replica composite fed by an ideal 2 uA source sets the common gate voltage.
- 20 copies of the composite share that gate. Each drain is held through a 0 V sense source at 0.5 V (nMOS) or
  at avdd - 0.5 V (pMOS), with avdd = 1.8 V. Bodies are tied to the source rail.
- One `.op` per run, with `.option seed=N` for N = 1 to 10.

For each run we take the standard deviation of the 20 copy currents over their mean. The RMS figure is the root
mean square of the 10 per-run values. The pooled figure is the standard deviation of all 200 currents, each
divided by its own run mean (it divides by 199 although the run means take out 10 degrees of freedom, so it reads
about 2 % below the RMS figure). Normalising to the run mean removes the replica's own draw. Gate voltage and
mean current are averages over the 10 runs.

## Results at ss, 0 C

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

## Corner, temperature and drain voltage

| polarity | size | corner | temperature | VDS magnitude (V) | sigma RMS (%) | sigma pooled (%) | gate (V) | mean current (uA) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| nMOS | 6 x 6 | ss_mm | 0 C | 0.5 | 0.340 | 0.332 | 0.6742 | 1.991 |
| nMOS | 6 x 6 | tt_mm | 27 C | 0.5 | 0.317 | 0.310 | 0.6416 | 1.993 |
| nMOS | 8 x 6 | ss_mm | 0 C | 0.3 | 0.285 | 0.279 | 0.6924 | 1.983 |
| pMOS | 6 x 6 | ss_mm | 0 C | 0.5 | 0.352 | 0.344 | 0.5688 | 1.994 |
| pMOS | 6 x 6 | tt_mm | 27 C | 0.5 | 0.333 | 0.325 | 0.6186 | 1.994 |
| pMOS | 8 x 6 | ss_mm | 0 C | 0.3 | 0.293 | 0.286 | 0.5384 | 1.990 |

A given seed gives the same normalised draws at both corners and both drain voltages, so these comparisons are
paired. Going from ss at 0 C to tt at 27 C lowers the spread by 5 to 7 %, so ss at 0 C is the worse point.
Lowering the drain voltage magnitude from 0.5 V to 0.3 V leaves the spread unchanged to 0.001 points.

## Hand estimate

Each unit's threshold offset in the model card has sigma = sw_mm_vth0 / sqrt(l w), and the nMOS card scales it by
the geometry factor of its delvto line. That gives 1.254 mV (nMOS) and 2.070 mV (pMOS) for one 4 um by 2 um unit.
A composite of N units then has sigma(dI/I) = (gm/Id) sigma_VT / sqrt(N), with gm/Id taken from a second,
mismatch-free run of the diode-connected composite at 2 uA and 2.02 uA (ss, 0 C).

| polarity | size | gm/Id (1/V) | hand estimate (%) | Monte Carlo RMS (%) | ratio |
| --- | --- | --- | --- | --- | --- |
| nMOS | 8 x 6 | 15.41 | 0.279 | 0.284 | 1.02 |
| pMOS | 8 x 6 | 9.00 | 0.269 | 0.293 | 1.09 |

The estimate is a lower bound, since the units of a chain do not weigh equally, and the probe lies within 10 % of
it.

## Chosen sizes

| polarity | size | units | sigma RMS at ss, 0 C (%) | with one standard error (%) |
| --- | --- | --- | --- | --- |
| nMOS sink | 8 x 6 | 48 | 0.284 | 0.298 |
| pMOS source | 8 x 6 | 48 | 0.293 | 0.308 |

We take the smallest size that meets 0.35 % with one standard error added (10 runs of 20 copies leave 190
degrees of freedom, so one standard error is 5.1 % of the figure) and that has an even number of chains, since
the array places each element's chains in mirrored halves. The nMOS 6 x 6 reads 0.340 %, but 0.357 % with one
standard error, 0.351 % by the hand estimate and 0.358 % by the fit, so it is not taken. These sizes are the
`source_series` and `source_parallel` entries of `src/mudbrick/kits/sky130.toml`.

The kit models mismatch of these two devices as a threshold offset only, so the figures hold no current-factor
mismatch.

## Reproducing the tables

Every number above was produced by one run of this command from the repository root, with ngspice 45:

```
PDK_ROOT=<kit root> python3 doc/sizing/run_probe.py --jobs 6 --seeds 10
```

Runs are written under `mcprobe` in the system temporary folder unless a folder is given. The script writes a
`.spiceinit` into every run folder (`set ngbehavior=hsa`, `set ng_nomodcheck`, `set num_threads=1`). Without hsa
mode the same deck gives other currents, so the `.spiceinit` must sit beside any deck run by hand.
`source_mc.spice` is the nMOS 8 x 6 deck for seed 1, as written by `run_probe.py --deck nmos 8 6`. Run in a
folder with that `.spiceinit` and PDK_ROOT set, it gives exactly the currents of seed 1 of the 8 x 6 nMOS row.

The runs made, each one single-threaded ngspice process, six at a time:

- 16 cases at ss_mm and 0 C (both polarities, s x s for s = 4 to 9, and 8 x 6 and 6 x 8), seeds 1 to 10
- 2 cases at tt_mm and 27 C (both polarities, 6 x 6), seeds 1 to 10
- 2 cases at a drain voltage magnitude of 0.3 V (the chosen sizes), seeds 1 to 10
- a repeat of seed 1 for 4 x 4 of each polarity, which gave every current again exactly
- the two mismatch-free gm/Id runs of the hand estimate

The script fails on any ngspice error or warning line, a missing, unreadable or non-positive value, a nonzero exit
code and a run that did not start in hsa mode. It also checks that the 20 currents of every run differ and that
no two seeds give the same currents. None of these tripped. The slowest run (pMOS 9 x 9) took 25 s, and the whole
set takes about 15 minutes.

Not run: the ff, sf and fs corners and the global process variation of the `mc` section, temperatures other than
0 C and 27 C, tt at sizes other than 6 x 6, the drain voltage check at other sizes, more than 10 seeds, a lone
unit, the cascodes, and layout parasitics and gradients. The unit_mismatch row of the specification, on the
extracted DAC, is not built yet.
