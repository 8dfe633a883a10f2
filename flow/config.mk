# Logic flow on ihp-sg13g2
FLOW_SOURCE := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME     = zq_top
export DESIGN_NICKNAME = zq_top
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(sort $(wildcard $(FLOW_SOURCE)../rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_SOURCE)constraint.sdc

# Map once with the kit's cells, because the generic ABC pass inside synth ran for over 14 minutes on the
# multipliers without finishing
export SYNTH_ARGS = -noabc

# Map for area, because the speed script took 367 s of CPU against 136 s, for more cells and no better slack
export ABC_AREA = 1

# Drop ABC's buffers at the floorplan, where unbuffering them one move at a time ran for minutes without
# moving the worst slack, and let the placer buffer by the real loads
export REMOVE_ABC_BUFFERS = 1

# Give ABC the period, which the platform cannot read from this SDC
export ABC_CLOCK_PERIOD_IN_PS = 6400

# Time both ends of the kit's corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Floorplan and placement
export CORE_UTILIZATION = 45
export PLACE_DENSITY    = 0.60

# Put tracks on the cells' grid so the router needs fewer passes
export MAKE_TRACKS   = $(FLOW_SOURCE)tracks.tcl
export FASTROUTE_TCL = $(FLOW_SOURCE)fastroute.tcl

# Keep the tree inside the kit's fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Repair margins. Setup repair stops at the worst tenth of the endpoints and skips its last pass, to bound
# its run time.
export TNS_END_PERCENT    = 10
export SKIP_LAST_GASP     = 1
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.05

# Leave decap out of the fill, because it breaks rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 7
