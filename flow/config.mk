export DESIGN_NAME = sar_logic
export PLATFORM = sky130hd

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(FLOW_DIR)/../rtl/sar_logic.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl

# slow and fast views nearest to the ss_cold and ff_hot corners
SC_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib

export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.6

export HOLD_SLACK_MARGIN = 0.1
