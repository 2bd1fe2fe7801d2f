# ==============================================================================
# config.mk   OpenROAD flow of the test logic on sky130hd
# ==============================================================================

FLOW_DIR     := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(FLOW_DIR)/..)
LIBERTY_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

export DESIGN_NAME            = test_logic
export DESIGN_NICKNAME        = klokvier
export PLATFORM               = sky130hd

export VERILOG_FILES          = $(sort $(wildcard $(PROJECT_ROOT)/rtl/*.sv))
export SDC_FILE               = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND     = slang
export VERILOG_DEFINES        = -D SKY130HD
export ABC_CLOCK_PERIOD_IN_PS = 1000

# The kit's half adders map the counter's increment into a ripple chain that
# misses the divided clock at the slow corner, so ABC builds it from gates
export ADDER_MAP_FILE        :=

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

# The fast Liberty is the kit's nearest to ff_hot (1.98 V, 85 C)
export CORNERS                = slow fast
export SLOW_LIB_FILES         = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES         = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------

export DIE_AREA               = 0 0 100 100
export CORE_AREA              = 5 5 95 95
export PLACE_DENSITY          = 0.55

# ------------------------------------------------------------------------------
# Repair
# ------------------------------------------------------------------------------

export SETUP_SLACK_MARGIN     = 0.02
export HOLD_SLACK_MARGIN      = 0.05

# ------------------------------------------------------------------------------
# Clock tree
# ------------------------------------------------------------------------------

export PRE_CTS_TCL            = $(FLOW_DIR)/clock_out.tcl
