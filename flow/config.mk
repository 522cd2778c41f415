export DESIGN_NAME = cdc_ctrl
export DESIGN_NICKNAME = cdc_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_SOURCE)/rtl/cdc_ctrl.sv
export SDC_FILE = $(FLOW_SOURCE)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6

# both library corners repaired in the flow, timed again by sta.tcl
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

export OR_SEED = 1
