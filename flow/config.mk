# dt_calibration on the kit's stock OpenROAD flow

FLOW_DESIGN_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = dt_calibration
export DESIGN_NICKNAME = dt_calibration
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DESIGN_DIR)/../rtl/dt_calibration.sv
export VERILOG_TOP_PARAMS = COUNT 64
export SDC_FILE = $(FLOW_DESIGN_DIR)/dt_calibration.sdc

# repair against both Liberty corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

# Let repair change a cell's footprint. The platform sets it to 1 after reading this file,
# so only an override holds.
override MATCH_CELL_FOOTPRINT = 0

# floorplan and placement
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60

# The Liberty fanout limit of 8 binds the clock tree too, so leaves are clustered by 8
# and the root gets buffers every 50 um.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# routing grid on the cells' pitch
export MAKE_TRACKS = $(FLOW_DESIGN_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DESIGN_DIR)/fastroute.tcl

# fillers only, no decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
