# ---------------------------------------------------------------------------
# config.mk    trim_search in the stock OpenROAD flow
# ---------------------------------------------------------------------------
TRIM_HOME := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

# ---------------------------------------------------------------------------
# Design
# ---------------------------------------------------------------------------
export DESIGN_NAME        = trim_search
export DESIGN_NICKNAME    = trim_search
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(TRIM_HOME)/rtl/trim_search.sv
export SDC_FILE           = $(TRIM_HOME)/flow/trim_search.sdc
export SYNTH_HDL_FRONTEND = slang

# ---------------------------------------------------------------------------
# Corners
# ---------------------------------------------------------------------------
# The stock flow repairs one corner unless both are named.
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.05

# ---------------------------------------------------------------------------
# Floorplan, placement and routing
# ---------------------------------------------------------------------------
export CORE_UTILIZATION = 45
export PLACE_DENSITY    = 0.60
export TNS_END_PERCENT  = 100

# Liberty's fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# The platform's tracks miss the cells' grid and slow the detailed router
# about threefold, so tracks and layer capacity are set here.
export MAKE_TRACKS   = $(TRIM_HOME)/flow/tracks.tcl
export FASTROUTE_TCL = $(TRIM_HOME)/flow/fastroute.tcl

# Decap cells placed before detailed routing leave shorts behind.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES ?= 2
