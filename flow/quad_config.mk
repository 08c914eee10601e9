# Four-channel calibration logic on sg13g2_stdcell

include $(dir $(lastword $(MAKEFILE_LIST)))config.mk

export DESIGN_NAME     = jonto_quad_cal
export DESIGN_NICKNAME = jonto_quad_cal

export VERILOG_FILES   = $(PROJECT_ROOT)/rtl/jonto_cal.sv $(PROJECT_ROOT)/rtl/jonto_quad_cal.sv
export SDC_FILE        = $(PROJECT_FLOW_DIR)/quad_constraint.sdc
export IO_CONSTRAINTS  = $(PROJECT_FLOW_DIR)/quad_pins.tcl

# Spread the cells over the core, which shortened detailed routing
export PLACE_DENSITY = 0.40

# Leave the filler out, since no figure reads it
export FILL_CELLS =
