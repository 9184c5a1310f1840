# ---------------------------------------------------------------------------
# Makefile    cuadecap benches, tests and sign-off
# ---------------------------------------------------------------------------
CONFIG    := signoff/cuadecap.toml
DROOP_DIR := build/signoff/cuadecap.sim.droop/spec/droop
OFFSET    ?= 0
SPEC      ?= build/signoff/cuadecap/spec
PYTHON_EXE ?= python3

# a failed bench must fail the target, also through tee
SHELL       := /bin/bash
.SHELLFLAGS := -o pipefail -c

.PHONY: all tools droop check test signoff sweep records cosim layout extraction picture plots flow model clean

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

test: model
	tclsh tests/run.tcl

# real-number model of rail, bench and macro, built with Verilator for the
# model benches and checked to build in Icarus
model:
	mkdir -p build/model
	verilator --binary --timing --no-sched-zero-delay -Wall -Wno-DECLFILENAME -Wno-UNUSEDSIGNAL -Wno-BLKSEQ -j 1 \
	    --top-module cuadecap_bench -Mdir build/model/obj -o ../Vcuadecap_bench \
	    model/cuadecap_model.sv model/cuadecap_bench.sv >build/model/verilator.log
	iverilog -g2012 -o build/model/cuadecap_bench.vvp model/cuadecap_model.sv model/cuadecap_bench.sv

# the drawn core first: its run is short and the macro's simulates its
# extraction
signoff: extraction model
	signoff run signoff/detector_core.toml
	signoff run $(CONFIG)

check: test signoff

# longer sweeps, results recorded under runs/
sweep: extraction model
	tclsh scripts/sweep.tcl

# the model's long records alone, at the four locked corners
records: extraction model
	tclsh scripts/sweep.tcl model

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

# datasheet plots from a sign-off's results (SPEC=), and the macro's area
# from the drawn core's outline
plots: tools layout
	mkdir -p build
	tclsh scripts/plot_corners.tcl $(SPEC) doc/droop_corners.png
	tclsh scripts/plot_trips.tcl $(SPEC)/values.csv doc/trip_points.png
	PYTHON_EXE=$(PYTHON_EXE) tclsh scripts/area.tcl build/layout/detector_core.gds | tee build/area.txt

# trim_search through the stock OpenROAD flow, in build/trim_flow
flow:
	tclsh flow/run.tcl

clean:
	rm -rf build
