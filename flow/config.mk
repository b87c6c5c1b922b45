export PROJECT_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export PROJECT_DIR := $(abspath $(PROJECT_FLOW_DIR)/..)

export DESIGN_NAME = athermaltune_cal
export PLATFORM = sky130hd

# SOURCES
# Plain enough for the stock read_verilog -sv frontend.
export VERILOG_FILES = $(PROJECT_DIR)/rtl/athermaltune_cal.sv
export SDC_FILE = $(PROJECT_DIR)/flow/constraint.sdc

# CORNERS
export KIT_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 30
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.6

# REPORTS
export POST_FINAL_REPORT_TCL = $(PROJECT_FLOW_DIR)/final_checks.tcl
