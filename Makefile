# ---------------------------------------------------------------------------
# Makefile    receiver slice benches, tests and sign-off
# ---------------------------------------------------------------------------

SHELL    := /bin/bash
VENV     := build/venv
PYTHON   := $(VENV)/bin/python
CORNER   ?= tt
VDD_FAR  ?=
JOBS     ?= $(shell nproc)
export MPLCONFIGDIR := $(CURDIR)/build/matplotlib
export TMPDIR       ?= /tmp

.PHONY: venv logic logic-lint lane model logic-bench mismatch clock-mismatch lane-mismatch \
        lane-mismatch-ss-cold lane-mismatch-untrimmed frontend slicer-bench dac-bench \
        demux-bench crossed check channel plots signoff release datasheet wires2x wires clean \
        flow flow-bench logic-layout

SIM      := signoff sim signoff/cowlrx.toml
AT       := $(if $(VDD_FAR),--at vdd_far=$(VDD_FAR))

# ---------------------------------------------------------------------------
# Set-up
# ---------------------------------------------------------------------------

venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

# Verilator models of the training logic, built before any bench uses them
logic: build/logic/.built

build/logic/.built: $(wildcard rtl/*.sv) $(VENV)/.installed
	$(PYTHON) -m cowlrx.logic_sim build
	touch $@

logic-lint: venv
	$(PYTHON) -m cowlrx.logic_sim lint

# ---------------------------------------------------------------------------
# Benches, each through signoff sim at one corner
# ---------------------------------------------------------------------------

lane: logic
	$(SIM) lane --corner $(CORNER) $(AT)

model: logic
	$(SIM) model --corner $(CORNER) $(AT)

logic-bench: logic
	$(SIM) logic

mismatch: logic
	$(SIM) slicer_mismatch --corner $(CORNER)

clock-mismatch: venv
	$(SIM) clock_mismatch --corner $(CORNER)

# one mismatch seed on every transistor of the lane, at tt or ss_cold
lane-mismatch: logic
	commit=$$(git describe --always --dirty); \
	$(SIM) lane_mismatch --corner tt --out build/signoff/cowlrx.sim.lane_mismatch; \
	status=$$?; echo "make lane-mismatch on commit $$commit" \
	    > build/signoff/cowlrx.sim.lane_mismatch/commit.txt; exit $$status

lane-mismatch-ss-cold: logic
	commit=$$(git describe --always --dirty); \
	$(SIM) lane_mismatch --corner ss_cold --out build/signoff/cowlrx.sim.lane_mismatch_ss_cold; \
	status=$$?; echo "make lane-mismatch-ss-cold on commit $$commit" \
	    > build/signoff/cowlrx.sim.lane_mismatch_ss_cold/commit.txt; exit $$status

lane-mismatch-untrimmed: logic
	commit=$$(git describe --always --dirty); \
	$(SIM) lane_mismatch --corner tt -D mismatch_trims=zero \
	    --out build/signoff/cowlrx.sim.lane_mismatch_untrimmed; status=$$?; \
	echo "make lane-mismatch-untrimmed on commit $$commit" \
	    > build/signoff/cowlrx.sim.lane_mismatch_untrimmed/commit.txt; exit $$status

frontend: logic
	$(SIM) frontend --corner $(CORNER)

slicer-bench: venv
	$(SIM) slicer --corner $(CORNER)

dac-bench: venv
	$(SIM) slicer_dac --corner $(CORNER)

demux-bench: venv
	$(SIM) demux_timing --corner $(CORNER)

# crossed corners, outside CI
crossed: logic
	$(PYTHON) -m cowlrx.crossed --jobs $(JOBS)

# ---------------------------------------------------------------------------
# Logic flow
# ---------------------------------------------------------------------------

FLOW_CORES ?= $(JOBS)
FLOW_GDS   := build/flow/results/asap7/rx_logic/base/6_final.gds

# stock ORFS run, kept under build/flow between runs
flow:
	NUM_CORES=$(FLOW_CORES) flow/run.sh

# the bench starts from a clean build/flow
flow-bench: venv
	$(SIM) flow

logic-layout: $(FLOW_GDS)
	$$PYTHON_EXE flow/layout_png.py $(FLOW_GDS) doc/logic_layout.png

$(FLOW_GDS):
	NUM_CORES=$(FLOW_CORES) flow/run.sh

# ---------------------------------------------------------------------------
# Generated files and plots
# ---------------------------------------------------------------------------

channel: venv
	$(PYTHON) -m cowlrx.channel

plots: venv
	$(PYTHON) -m cowlrx.plots

# ---------------------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------------------

check: logic
	$(PYTHON) -m pytest -q tests

# Each run leaves the commit and verdict beside its table, for the margins
signoff: logic
	set -o pipefail; commit=$$(git describe --always --dirty); \
	signoff run -j $(JOBS) signoff/cowlrx.toml | tee build/signoff.txt; status=$$?; \
	echo "make signoff on commit $$commit, $$(tail -n 1 build/signoff.txt)" \
	    > build/signoff/cowlrx/commit.txt; exit $$status

# Every row again with cwire doubled, outside CI. Its table is kept beside
# the 1x one, and a failing row is recorded, not stopped on.
wires2x: logic
	set -o pipefail; commit=$$(git describe --always --dirty); \
	signoff run -j $(JOBS) signoff/cowlrx.toml -D wire_load=wire_load_2x \
	    -D variant=-wires2x | tee build/wires2x.txt; \
	echo "make wires2x on commit $$commit, $$(tail -n 1 build/wires2x.txt)" \
	    > build/signoff/cowlrx-wires2x/commit.txt
	commit=$$(git describe --always --dirty); \
	$(SIM) lane_mismatch --corner tt -D wire_load=wire_load_2x -D variant=-wires2x \
	    --out build/signoff/cowlrx-wires2x.sim.lane_mismatch; \
	echo "make wires2x, lane with mismatch, on commit $$commit" \
	    > build/signoff/cowlrx-wires2x.sim.lane_mismatch/commit.txt
	$(PYTHON) -m cowlrx.margins

# The release bars: the same run, with nothing allowed to stay open
release: logic
	set -o pipefail; commit=$$(git describe --always --dirty); \
	signoff run --release -j $(JOBS) signoff/cowlrx.toml | tee build/release.txt; status=$$?; \
	echo "make release on commit $$commit, $$(tail -n 1 build/release.txt)" \
	    > build/signoff/cowlrx/commit.txt; exit $$status

# figure tables of doc/datasheet.rst from the last whole run and the 2x run
datasheet: venv
	$(PYTHON) -m cowlrx.datasheet

# one wire capacitor on every net of the slice
wires: venv
	$(PYTHON) -m cowlrx.wires

clean:
	rm -rf build
