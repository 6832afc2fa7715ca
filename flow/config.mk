# sliq_logic on the asap7 platform of OpenROAD-flow-scripts
SLIQ_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
SLIQ_ROOT := $(abspath $(SLIQ_FLOW_DIR)/..)

export PLATFORM    = asap7
export DESIGN_NAME = sliq_logic

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(sort $(wildcard $(SLIQ_ROOT)/rtl/*.sv))
export SDC_FILE           = $(SLIQ_FLOW_DIR)/constraint.sdc

# Synthesis maps onto the slow libraries; every later stage times and repairs slow and fast
# together. The platform's own default corner is the fast one.
export CORNER          = WC
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES  = $(BC_NLDM_LIB_FILES)

# Hold is repaired to 20 ps (asap7 times are in ps) rather than to zero, since the repair works on
# estimated parasitics and the finish stage times the extracted ones.
export HOLD_SLACK_MARGIN = 20

# floorplan
export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.60

export POST_FINAL_REPORT_TCL = $(SLIQ_FLOW_DIR)/corner_slack.tcl
