# Honquad count logic, stock flow on sky130hd

HONQUAD_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = honquad_count
export DESIGN_NICKNAME = honquad_count
export PLATFORM = sky130hd

export VERILOG_FILES = $(HONQUAD_FLOW)/../rtl/honquad_count.sv
export SDC_FILE = $(HONQUAD_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS = -noabc

# Slow and fast timing corners
# ss at 100 C is slower than ss at -40 C for these cells, and ff at -40 C is the fastest
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100
export OR_SEED = 1

# Report the worst setup and hold slack of each corner after the final extraction
export POST_FINAL_REPORT_TCL = $(HONQUAD_FLOW)/corner_slack.tcl
