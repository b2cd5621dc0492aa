export DESIGN_NAME = test_ctrl
export DESIGN_NICKNAME = test_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/test_ctrl.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/test_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# repair at both liberty corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.2
export SETUP_SLACK_MARGIN = 0.5

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60

# the platform tracks miss the cell grid
export MAKE_TRACKS = $(PROJECT_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl

# liberty allows a fanout of 8, and the clock tree is bound by it too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# decap cells are left out of the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export DETAILED_ROUTE_END_ITERATION = 64
