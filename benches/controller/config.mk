# cbsc_ctrl through the stock flow on sky130hd, timed and repaired at the slow and fast corners

CONTROLLER_HOME := $(abspath $(dir $(DESIGN_CONFIG)))
CONTROLLER_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = cbsc_ctrl
export DESIGN_NICKNAME = cbsc_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(abspath $(CONTROLLER_HOME)/../../ip/cbsc_ctrl.sv)
export SDC_FILE           = $(CONTROLLER_HOME)/cbsc_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# The kit has no library at our corners. The slow one at 1.60 V and -40 C is slower than 1.62 V and
# 0 C, and the fast one at 1.95 V and 100 C is the nearest to 1.98 V and 85 C.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(CONTROLLER_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(CONTROLLER_LIB)/sky130_fd_sc_hd__ff_100C_1v95.lib

export HOLD_SLACK_MARGIN = 0.1
export CORE_UTILIZATION  = 30
export OR_SEED           = 1
