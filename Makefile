# ---------------------------------------------------------------------------
# Makefile  Junex set-up, main run, tests and records
# ---------------------------------------------------------------------------
PYTHON ?= python3
VENV   := .venv
BIN    := $(VENV)/bin
CONFIG := signoff/junex.toml
SIM    := build/signoff/junex.sim
export PATH := $(abspath $(BIN)):$(PATH)

.PHONY: setup run test switch captable halfstep

# python environment
$(BIN)/activate: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install -q -r requirements.txt
	touch $@

setup: $(BIN)/activate

# the whole oscillator at typical, and the start-up plot
run: setup
	signoff sim $(CONFIG) osc --corner tt --samples 0
	python3 bench/plot_startup.py $(SIM).osc/spec/osc/tt/osc.raw doc/startup.png

# measurement tests, then the sign-off
test: setup
	python3 -m pytest -q
	signoff run $(CONFIG)
	@echo "signoff/pending:"
	@cat signoff/pending

# records outside CI
switch: setup
	signoff sim $(CONFIG) switch --corner slow_cold --samples 0

captable: setup
	for corner in tt slow_cold slow_hot fast_cold; do \
		signoff sim $(CONFIG) captable --corner $$corner --samples 0 || exit 1; \
	done

halfstep: setup
	signoff sim $(CONFIG) osc --corner tt --samples 0
	signoff sim $(CONFIG) halfstep --corner tt --samples 0
