# cabimon_ctrl: ORFS design configuration
# Paths count from this file, so the flow can run in any build folder.
CABIMON_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)

export DESIGN_NAME = cabimon_ctrl
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES      = $(CABIMON_ROOT)/rtl/cabimon_ctrl.sv
export SDC_FILE           = $(CABIMON_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export ABC_AREA           = 1

# Corners: the flow repairs both
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0

# Floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.6

# Clock tree: Liberty's fanout limit of 8 binds the tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Route: tracks on the cells' grid, layer adjustment 0.3
export MAKE_TRACKS   = $(CABIMON_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(CABIMON_ROOT)/flow/fastroute.tcl

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
