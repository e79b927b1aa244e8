# ============================================================================
# config.mk  Counter through the stock ORFS flow
# ============================================================================

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

# Design
export DESIGN_NAME   = ensor_counter
export PLATFORM      = ihp-sg13g2
export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/ensor_counter.sv)
export SDC_FILE      = $(FLOW_DIR)/ensor_counter.sdc

# The stage scripts unset SDC_FILE, so the post-CTS step reads this name
export ENSOR_SDC     = $(SDC_FILE)

export NUM_CORES     = 2

# Timing corners
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION  = 60
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY     = 0.75
export MAKE_TRACKS       = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL     = $(FLOW_DIR)/fastroute.tcl

# Clock tree. Liberty limits every net to a fanout of 8, the tree included.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl

# Fill comes after detailed routing. Decap cells are left out, because
# their Metal1 reaches into the row where the router may have wired.
export FILL_CELLS = sg13g2_fill_8 sg13g2_fill_4 sg13g2_fill_2 sg13g2_fill_1
