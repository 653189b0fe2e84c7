PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
BUILD := build

.PHONY: all setup compile test pytest signoff pending clean

all: setup compile

setup: $(BIN)/mudbrick

$(BIN)/mudbrick: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet -e '.[test]'
	touch $@

compile: setup
	$(BIN)/mudbrick compile dac3 --kit sky130 --elements 7 --unit-w 4 --unit-l 2 --dummies 1 --ring deep

pytest: setup
	$(BIN)/python -m pytest -q

signoff: compile
	signoff run signoff/dac3_sky130.toml

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: pytest signoff pending

clean:
	rm -rf $(BUILD)
