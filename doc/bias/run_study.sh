#!/bin/bash
# Runs the bias generator's benches with signoff sim on the schematic and on the extracted cell, at every corner
# and at 0, 27 and 85 C, and keeps each run's printed figures in doc/bias/runs/. Then the tables of doc/bias.rst,
# the hand checks and the variants at tt and 27 C, the supply probes and the headroom detail. Run it from a compiled
# tree (make compile).
set -euo pipefail
cd "$(dirname "$0")/../.."
config=signoff/dac3_sky130.toml
mkdir -p doc/bias/runs
for bench in bias bias_startup bias_noise; do
    for netlist in schematic extracted; do
        flag=""
        [ "$netlist" = schematic ] && flag="--schematic"
        out=doc/bias/runs/${bench}_${netlist}.txt
        signoff sim "$config" "$bench" $flag --at temp=0,27,85 | tee "$out.part"
        grep -q "^$bench " "$out.part" || { echo "run_study: $bench on the $netlist printed no figures" >&2; exit 1; }
        mv "$out.part" "$out"
    done
done
python="${PYTHON:-.venv/bin/python}"
"$python" doc/bias/tables.py doc/bias/runs > doc/bias/tables.rst
"$python" doc/bias/hand_check.py | tee doc/bias/runs/hand_check.md
"$python" doc/bias/variants.py | tee doc/bias/runs/variants.md
"$python" doc/bias/supply.py | tee doc/bias/runs/supply.md
for corner in tt ss ff; do
    for temp in 0 27 85; do
        "$python" doc/bias/headroom.py --corner $corner --temp $temp | tee doc/bias/runs/headroom_${corner}_${temp}.md
    done
done
