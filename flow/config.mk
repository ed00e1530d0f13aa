# Controller in the OpenROAD flow
CTRL_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
CTRL_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = ctrl
export DESIGN_NICKNAME = ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES = $(CTRL_ROOT)/ctrl/ctrl.sv $(CTRL_ROOT)/ctrl/ctrl_seq.sv $(CTRL_ROOT)/ctrl/ctrl_time.sv
export SDC_FILE      = $(CTRL_ROOT)/flow/constraint.sdc

# Slow and fast corners
# Slow is the macro's governing corner. Fast is ff_n40C_1v95, whose cells are faster at
# these loads than ff_100C_1v95 (buf_8, light load: 42 against 45 ps), so it binds hold,
# and -40 C is inside the macro's range where 100 C is not.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(CTRL_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(CTRL_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.05

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60

export NUM_CORES ?= 1
