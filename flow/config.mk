# ==============================================================================
# config.mk  stock OpenROAD flow settings of the test-control logic
# ==============================================================================

TESTCTL_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------
export DESIGN_NAME     = bgr_testctl
export DESIGN_NICKNAME = bgr_testctl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES   = $(abspath $(TESTCTL_FLOW)/../rtl/bgr_testctl.sv)
export SDC_FILE        = $(TESTCTL_FLOW)/bgr_testctl.sdc

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------
# The platform's grid puts its TopMetal straps 13.6 um into the core and
# needs 40 um beyond that, so the core is about 60 um square for under
# 100 um2 of cells. Its corners lie on the site grid (0.48 by 3.78 um), and
# the margin of at least 17.5 um holds the power ring.
export DIE_AREA      = 0 0 95 95
export CORE_AREA     = 17.76 18.9 77.28 75.6
export PLACE_DENSITY = 0.65

# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------
export MAKE_TRACKS          = $(TESTCTL_FLOW)/make_tracks.tcl
export FASTROUTE_TCL        = $(TESTCTL_FLOW)/fastroute.tcl
export FILL_CELLS           = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(TESTCTL_FLOW)/fill.tcl
