# mudbrick

mudbrick is a library of layout primitives and an array compiler for data-converter front ends. A block is
described once, as a placement of devices with named nets, and the same placement is written as GDS (through
klayout.db) and as a SPICE netlist with the same instance names. Every dimension comes from a kit description in
`src/mudbrick/kits/`.

The first block is the feedback DAC of the third-order audio modulator of the thesis (Continuous-Time ΣΔ Modulator
for MEMS Microphones, section 3.4). Its top cell `dac3` is built on SKY130 from three cells. `dac3_core` holds seven
three-level current-steering elements with their cascodes and switches, matched source arrays placed
common-centroid, inside a deep n-well ring. The bias generator `dac3_bias` stands on it in a ring of the same kind.
The retiming latches, decoders and switch-gate drivers form `dac3_latches`, a strip of static CMOS in a digital
ring at dvdd and dvss below the core, and a p-tap ring at dvss surrounds all of it. Six benches measure the rows of
the DAC's specification on the extracted cells at every corner and temperature (`doc/dac3.rst`, Specification
benches). SG13G2 follows in later work (see `signoff/pending`).

## Commands

```
make         # creates .venv with the package and compiles dac3 and its three cells into build/sky130/dac3/
make test    # unit tests, compile, the own ring check, `signoff run signoff/dac3_sky130.toml`, the record check, then signoff/pending
```

`mudbrick check build/sky130/dac3` (`make check`) is the project's own layout rule check, since signoff judges no
ring. It reads every placement file of the build and the GDS of each cell, and prints a line for every array: its
cell, its name, the kind and nets of the ring it declares, and whether that ring is closed. It fails an array whose
own ring does not close around all its devices, whose innermost closed ring is not its own, or, for an analogue
array, that has a digital device inside its ring, and it names where the gap or the device lies in um. It exits 0
when every array passes, 1 on a miss, and 2 with a message when a file is missing or unreadable or the placement
names what the GDS lacks (`doc/dac3.rst`, Own ring check).

`mudbrick sim dac3 --kit sky130 --corners tt,ss,ff --mc 40 --seed 11` runs the specification's benches with
`signoff sim` and draws the datasheet plots (unit currents by element, current against output voltage, the
settling transient) into `doc/dac3/plots/` from what that run leaves in `build/sim/`. It is a simulation aid, not a
sign-off, and it ends with status 1 where `signoff` is missing or a run fails.

`doc/dac3/run_checks.sh`, run after `make signoff`, compares each kind of figure of the benches with a second
simulation or a second calculation at tt and writes `doc/dac3/checks.rst`.

`make bias-study` runs the bias generator's benches with `signoff sim` on the schematic and on the extracted cell
at every corner and temperature, then its hand checks and variants, and keeps what they print in `doc/bias/runs/`
for `doc/bias.rst`. It is a study, not part of `make test`, and it takes about 20 minutes.

`make` runs `mudbrick compile dac3 --kit sky130 --elements 7 --unit-w 4 --unit-l 2 --dummies 1 --ring deep`,
which writes the GDS, SPICE netlist and placement file of each cell (`dac3.gds`, `dac3_core.gds`,
`dac3_bias.gds`, `dac3_latches.gds` and so on), the bias generator's benches, the specification's benches of `dac3`
and its design checks. A size off the kit's grid or under its rules, or a count that a cell can't hold, ends with
exit status 2 and one line naming the rule, and nothing is written (the limits are in `doc/dac3.rst`, Sizes and
counts, and `doc/dac3_bias.rst`).

## Sign-off

`signoff` is a tool that the project needs. It is installed on the machine (not in this repository) and it is the
project's sign-off: it runs DRC, LVS, extraction and the specification table. Only a run whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

The corners and specification rows in `signoff/*.limits.toml` are copies of the locked files, made with
`rsync -rl --exclude pending ../shared/lock/ .`, and are never edited here.

signoff keeps a record of figures for digital blocks only. For the DAC, `make test` holds each run's figures to
`runs/dac3_sky130.values.csv` within 2 % (`make record-check`), and `make record RUN="..."` writes that file from
the last run after a change that moves them.

## Requirements

- `PDK_ROOT` holding `sky130A`, and Magic, netgen, KLayout, ngspice and `signoff` on `PATH`.
- Python 3.11 or newer. The package imports klayout, numpy and jinja2, `mudbrick sim` imports matplotlib, and the
  tests use pytest. `make` installs all of them into `.venv`.

## Layout of the repository

| Path | Contents |
|---|---|
| `src/mudbrick/` | kit loader, placement, devices, primitives, tiler, GDS and SPICE writers, own ring check, command line |
| `src/mudbrick/blocks/dac3/` | the DAC's top cell, core, bias generator and latch strip |
| `src/mudbrick/benches/` | Jinja2 templates of the benches, which `mudbrick compile` renders into ngspice decks |
| `signoff/` | sign-off configuration, locked limits, pending list |
| `tests/` | unit tests, their inputs in `tests/cases/`, and planted faults in `tests/faults/` that signoff applies to a copy of the project |
| `doc/` | the DAC and its core (`dac3.rst`, with its specification table, the checks of its figures, the datasheet plots, the step bench's runs and the area table in `doc/dac3/`), the bias generator's layout (`dac3_bias.rst`), the latches' circuit study (`latches.rst`, `doc/latches/`) and layout (`dac3_latches.rst`), the bias generator's design and study (`bias.rst`, with its scripts and runs in `doc/bias/`), the matched-device primitives (`primitives.rst`), source sizing probe, corner probes of the switch drop and the bias resistor in `doc/probes/`, design review table |
