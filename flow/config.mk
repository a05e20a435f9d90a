# ==============================================================================
# config.mk    ORFS configuration of the mode controller
# ==============================================================================
FLOW_DIR     := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_ROOT := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME        = mode_control
export DESIGN_NICKNAME    = mode_control
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(PROJECT_ROOT)/logic/mode_control.sv
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

# The stock flow repairs one corner unless both are named.
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# The stock power ring needs a core of 100 um or more, 20 um inside the die.
export DIE_AREA           = 0 0 120 120
export CORE_AREA          = 20 20 100 100
export MAKE_TRACKS        = $(FLOW_DIR)/make_tracks.tcl
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2

# ------------------------------------------------------------------------------
# Clock tree and routing
# ------------------------------------------------------------------------------

# The Liberty fanout limit of 8 also binds the clock tree.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100
export FASTROUTE_TCL      = $(FLOW_DIR)/fastroute.tcl
