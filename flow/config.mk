# ==============================================================================
# config.mk  OpenROAD flow settings of trim_fsm
# ==============================================================================

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------
export DESIGN_NAME            = trim_fsm
export DESIGN_NICKNAME        = trim_fsm
export PLATFORM               = ihp-sg13g2

# The file also holds trim_fsm_cosim. Slang elaborates DESIGN_NAME alone, so
# the wrapper never reaches synthesis.
export VERILOG_FILES          = $(FLOW_DIR)/../rtl/trim_fsm.sv
export SDC_FILE               = $(FLOW_DIR)/constraint.sdc
export TRIM_SDC_FILE          = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND     = slang

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
export CORNERS                = slow fast
export SLOW_LIB_FILES         = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES         = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN      = 0.1

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------
# The core sits on the site grid (0.48 x 3.78 um) inside the 17.5 um margin
# that the stock power rings need.
export DIE_AREA               = 0 0 115.68 116.16
export CORE_AREA              = 17.76 18.90 97.92 98.28
export PLACE_DENSITY          = 0.45
export MAKE_TRACKS            = $(FLOW_DIR)/tracks.tcl

# ------------------------------------------------------------------------------
# Clock tree
# ------------------------------------------------------------------------------
# The Liberty fanout limit of 8 binds the tree's own buffers as well.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100

# Port budgets count from the built tree, so the constraints are read again
# before the repair that would otherwise run inside the CTS step.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl

# ------------------------------------------------------------------------------
# Routing and fill
# ------------------------------------------------------------------------------
export FASTROUTE_TCL          = $(FLOW_DIR)/fastroute.tcl

# Decap cells break M1.b in the kit's deck, so the fill is plain.
export FILL_CELLS             = sg13g2_fill_1 sg13g2_fill_2
