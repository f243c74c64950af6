PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
LIBERTY_DIR   = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = test_sequencer
export DESIGN_NICKNAME = test_sequencer
export PLATFORM        = sky130hd

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/test_sequencer.sv
export SDC_FILE           = $(PROJECT_ROOT)/flow/constraint.sdc

# slow and fast corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# the power grid stops in PDN-0185 on a die under about 30 um a side
export DIE_AREA      = 0 0 80 80
export CORE_AREA     = 5 5 75 75
export PLACE_DENSITY = 0.6

export NUM_CORES = 2
