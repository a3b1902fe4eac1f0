# Controller place and route on sky130_fd_sc_hd

export DESIGN_NAME = elvaquad_ctrl
export DESIGN_NICKNAME = elvaquad_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/elvaquad_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc

# Slow and fast libraries, so that the flow repairs setup and hold where sign-off times them
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 30
