# sas_ctrl on sky130hd through the stock flow
export DESIGN_NAME = sas_ctrl
export DESIGN_NICKNAME = sas_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/sas_ctrl.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/sas_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

export CORE_UTILIZATION = 30

# Corners
# The supply is 1.62 to 1.98 V over -20 to 70 C. We take ss at 1.60 V and -40 C as slow, because
# at 1.6 V these cells are slower cold than hot, and ff at 1.95 V and -40 C as fast, where the flops
# are quickest. 1.95 V is the kit's highest view, and the hold margin covers the last 30 mV.
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
