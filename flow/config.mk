# SAFIQ control logic on sky130hd through the stock OpenROAD flow
FLOW_DIR   := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
SAFIQ_ROOT := $(abspath $(FLOW_DIR)/..)
KIT_LIB    := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = safiq_ctrl
export PLATFORM    = sky130hd

# sources
export VERILOG_FILES := $(shell MAKEFLAGS= $(MAKE) -s -C $(SAFIQ_ROOT)/rtl files)
export SYNTH_HDL_FRONTEND = slang

# We leave out the flow's full-adder map. Its ripple carries made the half-cycle path from the fb
# synchroniser through the lock detector 7.6 ns too slow at the slow corner, before placement.
export ADDER_MAP_FILE :=

# SDC_FILE is unset by the CTS stage, so the CTS hook finds the SDC under a name of our own.
export SDC_FILE  = $(FLOW_DIR)/safiq_ctrl.sdc
export SAFIQ_SDC = $(FLOW_DIR)/safiq_ctrl.sdc

# timing corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.55

# The port budgets are measured on the built tree, so timing is repaired after the SDC is sourced again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl

# conb_1 padding before every legalisation
export PRE_DETAIL_PLACE_TCL             = $(FLOW_DIR)/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(FLOW_DIR)/padding.tcl
export PRE_CTS_TCL                      = $(FLOW_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL             = $(FLOW_DIR)/padding.tcl

# derates and slack per corner from the final session
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/final_report.tcl
