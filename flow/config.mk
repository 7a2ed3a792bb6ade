FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
STDCELL_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# DESIGN
export DESIGN_NAME = channel_logic
export DESIGN_NICKNAME = channel_logic
export PLATFORM = sky130hd
export VERILOG_FILES = $(PROJECT_DIR)/rtl/channel_logic.sv $(PROJECT_DIR)/rtl/sequencer.sv $(PROJECT_DIR)/rtl/column_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/channel_logic.sdc

# COLUMNS
# Two of the block's eight columns are placed, which keeps detailed routing within the bench's time
# on one core. The columns are identical, and the SDC loads the strobe ports with the other six.
export VERILOG_TOP_PARAMS = COLUMNS 2

# SYNTHESIS
# The kit's full-adder cells take about 1 ns a carry at the slow corner. Without the adder map ABC
# builds the code adders from gates.
export ADDER_MAP_FILE :=

# WORK FOLDERS
export WORK_HOME ?= $(PROJECT_DIR)/build/flow

# CORNERS
# The flow repairs both corners at once. The slow library is the cold one, because at 1.60 V these
# cells are slower at -40 C than at 100 C.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(STDCELL_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(STDCELL_LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib

# FLOORPLAN AND REPAIR
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.55
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.1

# PINS
# Pins on the left and right edges run on met3 beside the power grid, where the router left spacing
# violations.
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

# CORES
# At most three cores, because the flow runs beside the channel's benches.
export NUM_CORES ?= $(shell n=$$(nproc); echo $$(( n < 3 ? n : 3 )))
