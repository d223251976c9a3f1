# Calibration logic through the stock sky130hd flow

export DESIGN_NAME = noosig_cal
export PLATFORM    = sky130hd

NOOSIG_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)
SKY130_HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export VERILOG_FILES = $(NOOSIG_ROOT)/rtl/noosig_cal.sv
export SDC_FILE      = $(NOOSIG_ROOT)/flow/noosig_cal.sdc
export SYNTH_HDL_FRONTEND = slang

# The Liberty views nearest the analog ss_cold and ff_hot corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.6

export NUM_CORES = 2
export OR_SEED   = 7
