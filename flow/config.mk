# ============================================================================
# config.mk    OpenROAD flow settings of the controller
# ============================================================================

HEISS_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME = heiss_ctrl
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES      = $(HEISS_ROOT)/rtl/heiss_ctrl.sv
export SDC_FILE           = $(HEISS_ROOT)/flow/heiss_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

# The stock flow repairs only the corner it is given, so both are named here.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

export HOLD_SLACK_MARGIN = 0.1

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------

export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.55

# ----------------------------------------------------------------------------
# Clock tree
# ----------------------------------------------------------------------------

# Liberty's fanout limit of 8 binds the tree's leaves and root too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# ----------------------------------------------------------------------------
# Route and finish
# ----------------------------------------------------------------------------

# Tracks on the cells' grid, and 30 % of each layer held back in global
# routing, cut the routing time.
export MAKE_TRACKS   = $(HEISS_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(HEISS_ROOT)/flow/fastroute.tcl

# Decap cells are left out of the fill because they break the kit's rule M1.b.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export POST_FINAL_REPORT_TCL = $(HEISS_ROOT)/flow/corner_timing.tcl
