# this file's folder, taken before anything else is included
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
STDCELL_LIBS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = raise_ctrl
export DESIGN_NICKNAME = raise_ctrl
export PLATFORM = ihp-sg13g2

# the netlist that the benches simulate, so the flow skips its own synthesis
export SYNTH_NETLIST_FILES = $(FLOW_DIR)/../build/ctrl/raise_ctrl.v
export VERILOG_FILES = $(SYNTH_NETLIST_FILES)
export SDC_FILE = $(FLOW_DIR)/raise_ctrl.sdc

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(STDCELL_LIBS)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(STDCELL_LIBS)/sg13g2_stdcell_fast_1p32V_m40C.lib
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1

# floorplan and placement
export CORE_UTILIZATION = 25
export PLACE_DENSITY = 0.6

# clock tree
# the Liberty fanout limit of 8 binds the tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# fill cells only, no decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
