export DESIGN_NAME     = gonbeat_dig
export DESIGN_NICKNAME = gonbeat_dig
export PLATFORM        = ihp-sg13g2

FLOW_CONFIG_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_ROOT    := $(abspath $(FLOW_CONFIG_DIR)/..)

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/gonbeat_dig.sv \
                       $(PROJECT_ROOT)/rtl/cal_ctrl.sv
export SDC_FILE      = $(FLOW_CONFIG_DIR)/gonbeat_dig.sdc

# corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan
export CORE_UTILIZATION  = 35
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY     = 0.60
export MAKE_TRACKS       = $(FLOW_CONFIG_DIR)/make_tracks.tcl

# timing repair
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT    = 100

# the Liberty fanout limit of 8 holds on the clock net as well
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100

# routing
export FASTROUTE_TCL = $(FLOW_CONFIG_DIR)/fastroute.tcl

# decap cells are left out of the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
