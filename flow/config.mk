# test_ctrl through OpenROAD-flow-scripts' stock flow on sky130hd (run by flow/run_flow.sh, which sets
# PROJECT_ROOT and WORK_HOME inside the project's build/).
export DESIGN_NAME     = test_ctrl
export DESIGN_NICKNAME = test_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/test_ctrl.sv
export SDC_FILE      = $(PROJECT_ROOT)/flow/test_ctrl.sdc

# About 40 flip-flops: a small core, at low density so that the 16 pins and the met4/met5 straps
# (27 um pitch) have room.
export CORE_UTILIZATION = 25
export PLACE_DENSITY    = 0.50

# The flow repairs at both sign-off corners, not at the typical Liberty alone: slow for setup,
# fast for hold; a hold margin of 100 ps covers the difference of the flow's estimate from the
# routed design's extracted parasitics.
LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES    = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
