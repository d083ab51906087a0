# ---------------------------------------------------------------------------
# Makefile  Junex set-up, main run, tests and records
# ---------------------------------------------------------------------------
PYTHON ?= python3
VENV   := .venv
BIN    := $(VENV)/bin
CONFIG := signoff/junex.toml
CORE   := signoff/junex_core.toml
SIM    := build/signoff/junex.sim
LAYOUT := build/layout
MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= /opt/eda/bin/python3
export PATH := $(abspath $(BIN)):$(PATH)

.PHONY: setup gds layout run test datasheet switch captable halfstep tail crossings mismatch nokick

# python environment
$(BIN)/activate: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install -q -r requirements.txt
	touch $@

setup: $(BIN)/activate

# the drawn core: npn cells from the kit's PCell, then Magic, then the R and
# L of its tank wiring from the table of lines that Magic wrote
gds:
	mkdir -p $(LAYOUT)
	rm -f $(LAYOUT)/junex_core.gds $(LAYOUT)/junex_core.spice $(LAYOUT)/junex_core.lines $(LAYOUT)/wires_drawn.sp
	$(PYTHON_EXE) layout/npn_cells.py $(LAYOUT)/npn 4 8 10
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/junex_core.tcl > $(LAYOUT)/magic.log 2>&1
	@if grep -q "^Error\|error:\|invalid command\|can't read" $(LAYOUT)/magic.log || [ ! -s $(LAYOUT)/junex_core.gds ] || [ ! -s $(LAYOUT)/junex_core.lines ]; then \
		cat $(LAYOUT)/magic.log; echo "error: Magic did not draw junex_core" >&2; exit 1; fi
	$(PYTHON) -m junex.wiring $(LAYOUT)/junex_core.lines $(LAYOUT)/wires_drawn.sp

# the simulated netlist: signoff's extraction with the MOS fingers merged
layout: setup gds
	signoff extract $(CORE) junex_core -D merged=
	python3 -m junex.merge build/extracted/junex_core.spice $(LAYOUT)/junex_core.spice

# the whole oscillator at typical, and the start-up plot
run: layout
	signoff sim $(CONFIG) osc --corner tt --samples 0
	python3 bench/plot_startup.py $(SIM).osc/spec/osc/tt/osc.raw doc/startup.png

# measurement tests, then the sign-off
test: layout
	python3 -m pytest -q
	signoff run $(CORE)
	signoff run $(CONFIG)
	@echo "signoff/pending:"
	@cat signoff/pending

# the datasheet's plots, from the last signoff run of junex.toml
datasheet: setup
	python3 bench/plot_datasheet.py build/signoff/junex doc

# records outside CI
switch: setup
	signoff sim $(CONFIG) switch --corner slow_cold --samples 0

captable: setup
	for corner in tt slow_cold slow_hot fast_cold; do \
		signoff sim $(CONFIG) captable --corner $$corner --samples 0 || exit 1; \
	done

nokick: layout
	for corner in tt slow_cold slow_hot fast_cold; do \
		signoff sim $(CONFIG) nokick --corner $$corner --samples 0 || exit 1; \
	done

halfstep: setup
	signoff sim $(CONFIG) osc --corner tt --samples 0
	signoff sim $(CONFIG) halfstep --corner tt --samples 0

# the tail against iref and vdd, its trickle and its enable at the four
# corners, on the extracted core; TAIL_VIEW=--schematic runs the schematic
TAIL_VIEW ?=
tail: layout
	rm -f build/tail.log
	for corner in tt slow_cold slow_hot fast_cold; do \
		signoff sim $(CONFIG) tail --corner $$corner --samples 0 $(TAIL_VIEW) \
			--out build/tail/$$corner | tee -a build/tail.log; \
	done
	@! grep -i "not measured\|error" build/tail.log

# the crossings of the ranges, and iref 10 % off at the four corners, with
# stress at fast_cold and iref 10 % high; a missed row is a record here, a
# run that gives no value fails the target
CROSSINGS := ss_bcs_hot ff_wcs_cold ff_low_hot vdd_high_vddd_low vdd_low_vddd_high
crossings: layout
	rm -f build/crossings.log
	for corner in $(CROSSINGS); do \
		for bench in ymargin osc; do \
			signoff sim bench/crossings.toml $$bench --corner $$corner --samples 0 | tee -a build/crossings.log; \
		done; \
	done
	for corner in tt slow_cold slow_hot fast_cold; do \
		for bench in ymargin osc; do \
			signoff sim $(CONFIG) $$bench --corner $$corner --samples 0 --at iref=90u,110u | tee -a build/crossings.log; \
		done; \
	done
	signoff sim $(CONFIG) stress --corner fast_cold --samples 0 --at iref=110u | tee -a build/crossings.log
	# the tail 15 % over nominal at fast_cold (iref 111.5 uA; the tail moves
	# 1.33 times iref there, make tail): no further growing mode
	signoff sim $(CONFIG) ymargin --corner fast_cold --samples 0 --at iref=111.5u | tee -a build/crossings.log
	@! grep -i "not measured\|error" build/crossings.log

# mismatch at the hot corner, where the ratio is least
mismatch: layout
	rm -f build/mismatch.log
	for bench in ymargin osc; do \
		signoff sim $(CONFIG) $$bench --corner slow_hot --samples 8 | tee -a build/mismatch.log; \
	done
	@! grep -i "not measured\|error" build/mismatch.log
