# dr_ctrl: OpenROAD flow configuration
#
# Read by the stock OpenROAD-flow-scripts Makefile through flow/run_flow.sh,
# which sets WORK_HOME to build/flow. Platform files are read where they lie.

FLOW_DESIGN_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DESIGN_DIR)/..)

export DESIGN_NAME = dr_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_DIR)/rtl/dr_ctrl.sv
export SDC_FILE = $(FLOW_DESIGN_DIR)/dr_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# slow and fast corners, both repaired
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.05
export TNS_END_PERCENT = 100

# floorplan: wide enough for the platform grid's TopMetal1 straps (PDN-0185 at 40%)
export CORE_UTILIZATION = 15
export PLACE_DENSITY = 0.70

# tracks on the cells' grid: 0.48 um across, 0.42 um along the rows
export MAKE_TRACKS = $(FLOW_DESIGN_DIR)/make_tracks.tcl

# clock tree: Liberty's fanout limit of 8 binds the tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# global routing with a layer adjustment of 0.3
export FASTROUTE_TCL = $(FLOW_DESIGN_DIR)/fastroute.tcl

# decap cells after detailed routing break M1.b, so plain fill only
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
