# Calibration logic on sg13g2_stdcell

export PROJECT_FLOW_DIR := $(realpath $(dir $(lastword $(MAKEFILE_LIST))))
export PROJECT_ROOT     := $(realpath $(PROJECT_FLOW_DIR)/..)

export DESIGN_NAME     = jonto_cal
export DESIGN_NICKNAME = jonto_cal
export PLATFORM        = ihp-sg13g2

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/jonto_cal.sv
export SDC_FILE           = $(PROJECT_FLOW_DIR)/constraint.sdc

# Repair and report at both corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60
export IO_CONSTRAINTS   = $(PROJECT_FLOW_DIR)/pins.tcl

# Hold the clock tree to the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Repair margins
export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN  = 0.1

# Route on the cells' own grid
export MAKE_TRACKS   = $(PROJECT_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT_FLOW_DIR)/fastroute.tcl

# Leave the decap cells out of the filler
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Write the worst slack at each corner
export POST_FINAL_REPORT_TCL = $(PROJECT_FLOW_DIR)/corner_slack.tcl
