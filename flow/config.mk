FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = band_control
export DESIGN_NICKNAME = band_control
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(abspath $(FLOW_DIR)../rtl/band_control.sv)
export SDC_FILE = $(FLOW_DIR)constraint.sdc

# The flow unsets SDC_FILE before clock tree synthesis, so the hook reads this copy of the path.
export BAND_CONTROL_SDC = $(SDC_FILE)

# FLOORPLAN
export DIE_AREA = 0 0 100 100
export CORE_AREA = 17.5 17.5 82.5 82.5
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(FLOW_DIR)make_tracks.tcl

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05

# CLOCK TREE
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)post_cts.tcl

# ROUTING
export FASTROUTE_TCL = $(FLOW_DIR)fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)fill_before_route.tcl
