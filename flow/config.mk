# Self-test sequencer, ORFS configuration
export PROJECT_ROOT ?= $(abspath $(dir $(DESIGN_CONFIG))/..)

export DESIGN_NAME = selftest
export DESIGN_NICKNAME = selftest
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/selftest.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/selftest.sdc

# Read the source with slang, as SystemVerilog
export SYNTH_HDL_FRONTEND = slang

# Repair at both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

# Floorplan and placement
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60
export CORE_MARGIN = 17.5

# Clock tree
# The Liberty fanout limit of 8 binds the clock tree too, so leaf clusters are
# capped at 8 sinks.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing
# The platform's tracks miss the cells' grid, so every routing layer gets
# 0.48 um in x and 0.42 um in y. The platform's FASTROUTE_TCL is cleared to
# let the flow apply a layer adjustment of 0.3 in place of its 0.05.
export MAKE_TRACKS = $(PROJECT_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL =
export ROUTING_LAYER_ADJUSTMENT = 0.3

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 1

# One core, as sign-off gives each bench
export NUM_CORES = 1
