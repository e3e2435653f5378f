# ------------------------------------------------------------------------------
# config.mk  OpenROAD flow settings of the SAR control
# ------------------------------------------------------------------------------

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------
export DESIGN_NAME        = sar_control
export DESIGN_NICKNAME    = sar_control
export PLATFORM           = sky130hd

# OPENROAD_CLKGATE maps sar_clock_gate to the kit's dlclkp through the
# platform's clock-gate map file.
export VERILOG_FILES      = $(ROOT_DIR)/rtl/sar_clock_gate.sv $(ROOT_DIR)/rtl/sar_control.sv
export VERILOG_DEFINES    = -D OPENROAD_CLKGATE
export SYNTH_HDL_FRONTEND = slang

# written by flow/run.sh with the comparator's figures in front
export SDC_FILE           = $(FLOW_SDC)

# ------------------------------------------------------------------------------
# Liberty corners
# ------------------------------------------------------------------------------
# The kit's views that bound 1.62 to 1.98 V and 0 to 105 C. At 1.60 V the
# cold ss view is the slower one (inv_1 rises in 75.5 ps against 61.0 ps at
# 100 C), and at 1.95 V the hot ff view is the faster one.
LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES     = $(LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib

# ------------------------------------------------------------------------------
# Floorplan, timing repair and reports
# ------------------------------------------------------------------------------
export CORE_UTILIZATION   = 35
export PLACE_DENSITY      = 0.55
export HOLD_SLACK_MARGIN  = 0.1

# Timing is repaired after the tree in the hook instead, once the port
# delays have been set again against the built tree.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl

export PRE_DETAIL_PLACE_TCL   = $(FLOW_DIR)/tie_padding.tcl
export PRE_CTS_TCL            = $(FLOW_DIR)/tie_padding.tcl
export PRE_GLOBAL_ROUTE_TCL   = $(FLOW_DIR)/tie_padding.tcl

export POST_FINAL_REPORT_TCL  = $(FLOW_DIR)/final_report.tcl
