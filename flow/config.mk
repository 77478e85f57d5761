export DESIGN_NAME = vanbor_ctrl
export DESIGN_NICKNAME = vanbor_ctrl
export PLATFORM = sky130hd

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/vanbor_ctrl.sv)
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

export NUM_CORES = 2

# repair at both ends
# The slow corner is taken at 1.40 V, because the first report of a good supply, which starts the
# search, can come at about 1.42 V. At that supply -40 C is slower than 100 C.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v40.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# hold is repaired past zero, because the flow times both corners in one session and sign-off one at a time
export HOLD_SLACK_MARGIN = 0.15

# floorplan
export CORE_UTILIZATION = 40
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.65
