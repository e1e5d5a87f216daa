# Apurel logic flow configuration

PROJECT_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME = apurel_logic
export PLATFORM    = sky130hd

# Sources
export VERILOG_FILES = $(PROJECT_DIR)/rtl/apurel_seq.sv $(PROJECT_DIR)/rtl/apurel_logic.sv
export VERILOG_DEFINES = -DSYNTHESIS
export SDC_FILE = $(PROJECT_DIR)/flow/constraint.sdc

# Keep every output in the build tree
export WORK_HOME = $(PROJECT_DIR)/build/flow

# Floorplan
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.55

# Slow and fast corners
PDK_ROOT ?= /opt/pdk
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Timing repair
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100
