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

.PHONY: venv lane lane-behavioural check channel plots frontend slicer-bench \
        dac-bench demux-bench signoff clean

# ---------------------------------------------------------------------------
# Set-up
# ---------------------------------------------------------------------------

venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

# ---------------------------------------------------------------------------
# Lane and block benches
# ---------------------------------------------------------------------------

lane: venv
	$(PYTHON) -m cowlrx.lane --corner $(CORNER) $(if $(VDD_FAR),--vdd-far $(VDD_FAR))

lane-behavioural: venv
	$(PYTHON) -m cowlrx.lane --behavioural

frontend: venv
	$(PYTHON) -m cowlrx.spice run benches/frontend.sp --corner $(CORNER)

slicer-bench: venv
	$(PYTHON) -m cowlrx.spice run benches/slicer.sp --corner $(CORNER)

dac-bench: venv
	$(PYTHON) -m cowlrx.spice run benches/slicer_dac.sp --corner $(CORNER)

demux-bench: venv
	$(PYTHON) -m cowlrx.spice run benches/demux_timing.sp --corner $(CORNER)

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

check: venv
	$(PYTHON) -m pytest -q tests

signoff: venv
	signoff run -j $(JOBS) signoff/cowlrx.toml

clean:
	rm -rf build
