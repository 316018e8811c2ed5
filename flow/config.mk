export DESIGN_NAME = sar_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(COOLSAR_ROOT)/rtl/sar_logic.sv
export SDC_FILE = $(COOLSAR_ROOT)/flow/sar_logic.sdc
export SYNTH_HDL_FRONTEND = slang

# the stock flow repairs one corner unless both are named
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.2
export SETUP_SLACK_MARGIN = 0.2

export CORE_UTILIZATION = 40
