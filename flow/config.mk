export DESIGN_NAME = test_ctrl
export PLATFORM    = sky130hd

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
KIT_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export VERILOG_FILES      = $(FLOW_DIR)/../rtl/test_ctrl.sv
export SDC_FILE           = $(FLOW_DIR)/test_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# FLOORPLAN
# The core is sized for the stock grid, whose met4 and met5 straps need about 30 um, not for the cells.
export DIE_AREA  = 0 0 50 50
export CORE_AREA = 5.52 5.44 44.62 44.88

# CORNERS
# The kit's views nearest the supply and temperature ranges, 1.60 V at 100 C and 1.95 V at -40 C.
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES    = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# One thread, since the flow runs in CI beside the simulations.
export NUM_CORES = 1
