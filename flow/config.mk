# Sagvane select logic, stock flow on ihp-sg13g2

FLOW_INPUTS := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = sagvane_select
export DESIGN_NICKNAME ?= select
export PLATFORM = ihp-sg13g2

# Four channels unless a configuration that includes this one sets the count
SELECT_CHANNELS ?= 4
export VERILOG_FILES = $(FLOW_INPUTS)/../logic/select.sv
export VERILOG_TOP_PARAMS = CHANNELS $(SELECT_CHANNELS)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_INPUTS)/select.sdc

# Keep the SDC's path for the post-tree repair, where SDC_FILE is unset
export SELECT_SDC = $(FLOW_INPUTS)/select.sdc

# Repair both library corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# The power ring needs a core of 100 um, 20 um inside the die. The core's
# corners sit on the 0.48 by 0.42 um track grid so that rows and tracks agree.
export DIE_AREA = 0 0 140.64 142.38
export CORE_AREA = 20.16 20.16 120.48 122.22
export PLACE_DENSITY = 0.5

# Align the routing tracks with the cell grid
export MAKE_TRACKS = $(FLOW_INPUTS)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_INPUTS)/fastroute.tcl

# Liberty's fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Repair timing after the tree, against port budgets taken from it
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_INPUTS)/post_cts.tcl

# Decap cells break rule M1.b, so fill with filler cells alone
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 7
export NUM_CORES = 2
