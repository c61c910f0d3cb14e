FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
SKY130_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = column_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/column_ctrl.sv
export SDC_FILE = $(FLOW_DIR)/column_ctrl.sdc
# the built-in Verilog reader rejects a ternary after return
export SYNTH_HDL_FRONTEND = slang

# REPAIR CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 40
