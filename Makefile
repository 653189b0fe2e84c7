PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
BUILD := build

.PHONY: all setup compile check test pytest signoff record-check record pending bias-study clean

all: setup compile

setup: $(BIN)/mudbrick

$(BIN)/mudbrick: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet -e '.[test,plot]'
	touch $@

compile: setup
	$(BIN)/mudbrick compile dac3 --kit sky130 --elements 7 --unit-w 4 --unit-l 2 --dummies 1 --ring deep

# Own layout rule check: every array in its own closed ring, and no latch in an analogue ring
check: compile
	$(BIN)/mudbrick check $(BUILD)/sky130/dac3

pytest: setup
	$(BIN)/python -m pytest -q

signoff: compile
	signoff run signoff/dac3_sky130.toml

# signoff keeps no record of an analog run, so the last run's figures are held to runs/ here (signoff/pending)
VALUES := build/signoff/dac3_sky130/spec/values.csv
RECORD := runs/dac3_sky130.values.csv

record-check:
	$(BIN)/python doc/dac3/record.py check $(VALUES) $(RECORD)

record:
	$(BIN)/python doc/dac3/record.py write $(VALUES) $(RECORD) "$(RUN)"

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: pytest check signoff record-check pending

# Schematic and extracted runs of the bias generator's benches, hand checks and variants for doc/bias.rst
bias-study: compile
	PYTHON=$(BIN)/python doc/bias/run_study.sh

clean:
	rm -rf $(BUILD)
