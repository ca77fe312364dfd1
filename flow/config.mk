# Test logic on sky130hd, timed at the slow and fast Liberty corners
export DESIGN_NAME = capfreq_test
export DESIGN_NICKNAME = capfreq_test
export PLATFORM = sky130hd

export PROJECT_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES = $(PROJECT_FLOW)/../rtl/capfreq_test.sv
export SDC_FILE = $(PROJECT_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6
export SYNTH_ARGS = -noabc
export OR_SEED = 7

# Timing repair after the clock tree, with the SDC read again, because the stock step repairs one corner
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export CAPFREQ_SDC = $(SDC_FILE)
export POST_CTS_TCL = $(PROJECT_FLOW)/post_cts.tcl

# slacks by corner for the flow bench, written beside the final report
export POST_FINAL_REPORT_TCL = $(PROJECT_FLOW)/slacks.tcl
