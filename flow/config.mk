export DESIGN_NAME = vanbor_ctrl
export DESIGN_NICKNAME = vanbor_ctrl
export PLATFORM = sky130hd

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/vanbor_ctrl.sv)
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

export NUM_CORES = 2

# repair at both ends, with the Liberty corners that signoff takes for sky130hd
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# hold is repaired past zero, because the flow times both corners in one session and sign-off one at a time
export HOLD_SLACK_MARGIN = 0.15

# floorplan
export CORE_UTILIZATION = 40
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.65
