# ---------------------------------------------------------------------------
# Makefile    cuadecap benches, tests and sign-off
# ---------------------------------------------------------------------------
CONFIG    := signoff/cuadecap.toml
DROOP_DIR := build/signoff/cuadecap.sim.droop/spec/droop
OFFSET    ?= 0
PYTHON_EXE ?= python3

# a failed bench must fail the target, also through tee
SHELL       := /bin/bash
.SHELLFLAGS := -o pipefail -c

.PHONY: all tools droop check test signoff sweep cosim layout extraction picture flow clean

all: check

# tools that the machine image may lack
tools:
	@command -v gnuplot >/dev/null || { apt-get update -qq && \
	    DEBIAN_FRONTEND=noninteractive apt-get install -y -qq gnuplot-nox >/dev/null; }
	@command -v gnuplot >/dev/null || { echo "tools: gnuplot could not be installed" >&2; exit 1; }

# droop bench at the typical corner, with its plot
droop: tools extraction
	mkdir -p build
	signoff sim $(CONFIG) droop --corner tt --at step_offset_ps=$(OFFSET) | tee build/droop_tt.log
	tclsh scripts/plot_droop.tcl $$(ls -d $(DROOP_DIR)/tt*/ | head -n 1)droop.dat doc/droop_tt.png

test:
	tclsh tests/run.tcl

# the drawn core first: its run is short and the macro's simulates its
# extraction
signoff: extraction
	signoff run signoff/detector_core.toml
	signoff run $(CONFIG)

check: test signoff

# longer sweeps, results recorded under runs/
sweep: extraction
	tclsh scripts/sweep.tcl

# trim_search in Icarus through d_cosim against the transistor detectors,
# one mismatch sample at tt, appended to runs/cosim.txt
cosim: extraction
	tclsh scripts/cosim.tcl runs/cosim.txt

# detector_core from the kit's PCells, with unwired schematic copies for LVS
layout:
	$(PYTHON_EXE) layout/detector_core.py

# the macro's benches simulate detector_core extracted, with the fingers
# that Magic gives one by one merged into the schematic's devices
extraction: layout
	signoff extract signoff/detector_core.toml detector_core
	tclsh scripts/merge_fingers.tcl build/extracted/detector_core.spice build/layout/detector_core.merged.spice

# picture of the drawn core for the documents
picture: layout
	$(PYTHON_EXE) layout/snapshot.py

# trim_search through the stock OpenROAD flow, in build/trim_flow
flow:
	tclsh flow/run.tcl

clean:
	rm -rf build
