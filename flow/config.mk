export DESIGN_NAME = antsix_trim_reg
export PLATFORM    = sky130hd

# Project paths count from this file, so the flow can run from any folder
export PROJECT_DIR := $(abspath $(dir $(DESIGN_CONFIG))..)

export VERILOG_FILES = $(PROJECT_DIR)/rtl/antsix_trim_reg.sv
export SDC_FILE      = $(PROJECT_DIR)/flow/antsix_trim_reg.sdc

# Timing corners
export SKY130HD_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT    = 100

# Floorplan
# The core holds two met4 and two met5 straps of the platform grid (27 um pitch).
export DIE_AREA  = 0 0 70 70
export CORE_AREA = 8.28 8.16 61.64 62.56
