FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export PLATFORM = asap7
export DESIGN_NAME = dll_control

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(sort $(wildcard $(PROJECT_DIR)/logic/dll_control/*.sv))
export SDC_FILE = $(FLOW_DIR)/dll_control.sdc

# The first period in the SDC is a variable, so synthesis is given the bus clock's here.
export ABC_CLOCK_PERIOD_IN_PS = 1000

# CORNERS
# Synthesis maps to the slow library, and every repair after it sees both corners.
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)
export SETUP_SLACK_MARGIN = 20
export HOLD_SLACK_MARGIN = 20

# FLOORPLAN
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.45

# REPORTS
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
