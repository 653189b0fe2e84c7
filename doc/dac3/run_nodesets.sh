#!/bin/bash
# Runs the bench dac3_nodes at tt and 27 C on the extracted cells and writes the starting guesses that the mismatch
# and swing benches include. Run it from a compiled tree after the cells change.
set -euo pipefail
cd "$(dirname "$0")/../.."
signoff sim signoff/dac3_sky130.toml dac3_nodes --corner tt --at temp=27 --samples 0 --out build/nodesets
python="${PYTHON:-.venv/bin/python}"
"$python" doc/dac3/nodesets.py build/nodesets/spec/dac3_nodes/tt_temp_27.0/nodes.txt src/mudbrick/benches/dac3_nodesets.spice
