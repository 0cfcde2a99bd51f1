# ORFS design configuration of ocarina_ctrl on sky130hd

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/../..)
PDK_ROOT ?= /opt/pdk
KIT_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = ocarina_ctrl
export DESIGN_NICKNAME = ocarina_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/ocarina_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# Timing corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# The output drivers are sized for the macro's lines, so no port buffers go in front of them.
export DONT_BUFFER_PORTS = 1

# Named kit cells
export SYNTH_CANONICALIZE_TCL = $(FLOW_DIR)/canonicalize.tcl
export PRE_FLOORPLAN_TCL = $(FLOW_DIR)/dont_touch.tcl

# Clock tree
# The logic gets no clock tree. CLK must reach the wordline gate with no buffer in the read path,
# and the latch enables and the done flop hang on the dont_touch cells that the RTL names, where
# CTS stops with ODB-0370. CTS is pointed at SAE alone, whose one sink it leaves as it is.
export CTS_ARGS = -clk_nets SAE

# Timing repair
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export OCARINA_SDC = $(SDC_FILE)

# Sign-off timing on the routed layout
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/final_checks.tcl

# Tie cell padding before every legalisation
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(FLOW_DIR)/padding.tcl
export PRE_DETAIL_PLACE_TCL = $(FLOW_DIR)/padding.tcl
export PRE_CTS_TCL = $(FLOW_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/padding.tcl
