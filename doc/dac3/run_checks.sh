#!/bin/bash
# Runs the second simulations of the DAC's figures at tt with signoff sim on the extracted cells, then
# doc/dac3/checks.py against the last signoff run, and writes doc/dac3/checks.rst. Run it after signoff run.
set -euo pipefail
cd "$(dirname "$0")/../.."
config=signoff/dac3_sky130.toml
extra=build/checks
samples=build/checks_samples
signoff sim "$config" dac3_checks mismatch_dac3 mismatch --corner tt --at temp=27 --samples 0 --out "$extra"
signoff sim "$config" mismatch --corner tt --at temp=0 --samples 2 --out "$samples"
mkdir -p doc/dac3/runs
for bench in dac3_checks mismatch_dac3 mismatch; do
    grep -hE '^[a-z][a-z0-9_]* = ' "$extra"/spec/"$bench"/tt_temp_27*/run.log > "doc/dac3/runs/check_$bench.txt" \
        || { echo "run_checks: no figures of $bench" >&2; exit 1; }
done
python="${PYTHON:-.venv/bin/python}"
grep -hE '^[a-z][a-z0-9_]* = ' "$samples"/spec/mismatch/tt_temp_0.0_sample_1/run.log > doc/dac3/runs/check_mismatch_sample.txt \
    || { echo "run_checks: no figures of the mismatch sample" >&2; exit 1; }
"$python" doc/dac3/checks.py build/signoff/dac3_sky130 "$extra" "$samples" doc/dac3/checks.rst
