# ---------------------------------------------------------------------------
# config.mk  ORFS sky130hd setup of sar_ctrl
# ---------------------------------------------------------------------------

FLOW_DIR    := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))
SC_LIB_DIR   = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Design
export DESIGN_NAME = sar_ctrl
export PLATFORM    = sky130hd

export VERILOG_FILES      = $(PROJECT_DIR)/rtl/sar_ctrl.sv
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Work folders
export WORK_HOME = $(PROJECT_DIR)/build/flow
export NUM_CORES = 2

# Corners
# At 1.60 V the cells are slower cold than hot, so the slow corner is ss at
# -40 C. The kit has no view at 1.98 V, so the fast corner is its 1.95 V one.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Timing repair
# Port budgets count from the CLK pin, not from the tree, so the stock
# repair after clock tree synthesis is kept.
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export DIE_AREA      = 0 0 120 120
export CORE_AREA     = 10.12 10.88 109.94 108.80
export PLACE_DENSITY = 0.55
