FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
SKY130HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = cal_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/cal_ctrl.sv
export SDC_FILE = $(FLOW_DIR)/cal_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# abc maps with the typical view, about twice as fast as the slow one
export ABC_CLOCK_PERIOD_IN_PS = 2500

# the adder map made the count's increment a half-adder chain that missed setup at the slow corner
export ADDER_MAP_FILE :=

# timing corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# floorplan
export DIE_AREA = 0 0 90 90
export CORE_AREA = 5.52 5.44 84.64 84.32
export PLACE_DENSITY = 0.55

# per-corner slack report
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
