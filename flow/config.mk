export DESIGN_NAME = calibration
export PLATFORM    = sky130hd

CONFIG_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export VERILOG_FILES = $(CONFIG_DIR)/../rtl/calibration.sv
export SDC_FILE      = $(CONFIG_DIR)/calibration.sdc

# FLOORPLAN
export DIE_AREA  = 0 0 70 70
export CORE_AREA = 5.52 5.44 64.4 64.6

# CORNERS
# Both corners lie outside the chip's 1.7 to 1.9 V. At 1.60 V the cells are slower cold than
# hot, so the slow corner is ss at -40 C rather than 100 C. At 1.95 V temperature hardly
# moves the cells, and ff at -40 C left less hold slack than ff at 100 C on the routed block.
CELL_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(CELL_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(CELL_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# REPAIR
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1
