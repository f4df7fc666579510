# Calibration logic on the stock flow, ihp-sg13g2

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = cal_logic
export PLATFORM = ihp-sg13g2

# Read every SystemVerilog source of the project with slang, built into Yosys
export VERILOG_FILES = $(sort $(wildcard $(PROJECT_DIR)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/cal_logic.sdc

# Map for area, since the 10 ns period leaves ample slack
export ABC_AREA = 1

# The SDC again after the tree, under a name that survives the stage's clean-up
export CAL_LOGIC_SDC = $(SDC_FILE)
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# Repair both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
# Repair hold with 0.1 ns to spare, for the routed wires and the extraction that follow
export HOLD_SLACK_MARGIN = 0.1

# Keep the core sparse, since the detailed router's time follows the violations of its first pass
export CORE_UTILIZATION = 25
export PLACE_DENSITY = 0.50

# Clock tree within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cell grid, and a lighter layer adjustment
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Reuse the global route's pin access in the detailed router rather than repeat it, which costs about 30 s on this
# kit. Incremental repair after the global route would move cells under that access, so it is skipped.
export SKIP_INCREMENTAL_REPAIR = 1
export DETAILED_ROUTE_ARGS = -no_pin_access -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5

# Fill without decaps, whose Metal1 can meet routed wires
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
