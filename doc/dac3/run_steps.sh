#!/bin/bash
# Runs the step bench of dac3 with signoff sim on the schematic at one corner and 27 C, keeps the printed figures
# in doc/dac3/runs/steps_CORNER.txt and writes doc/dac3/steps.rst from the tt run. Run it from a compiled tree.
set -euo pipefail
cd "$(dirname "$0")/../.."
corner="${1:-tt}"
config=signoff/dac3_sky130.toml
signoff sim "$config" dac3_steps --schematic --corner "$corner"
log=build/signoff/dac3_sky130.sim.dac3_steps/spec/dac3_steps/$corner/run.log
mkdir -p doc/dac3/runs
grep -E '^[a-z0-9_]+ = ' "$log" > "doc/dac3/runs/steps_$corner.txt" || { echo "run_steps: no figures in $log" >&2; exit 1; }
python="${PYTHON:-.venv/bin/python}"
if [ "$corner" = tt ]; then
    "$python" doc/dac3/steps.py doc/dac3/runs/steps_tt.txt > doc/dac3/steps.rst
fi
