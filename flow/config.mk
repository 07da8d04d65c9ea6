# Control logic on the stock OpenROAD flow, asap7
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export PLATFORM = asap7
export DESIGN_NAME = tileclk_ctrl
export DESIGN_NICKNAME = tileclk_ctrl

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(FLOW_DIR)/../rtl/tileclk_ctrl.sv
export SDC_FILE = $(FLOW_DIR)/tileclk_ctrl.sdc

# corners
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# repair
export HOLD_SLACK_MARGIN = 20

# floorplan
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.60

# per-corner slacks after extraction
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corners.tcl
