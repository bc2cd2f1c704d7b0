# ==============================================================================
# fill.tcl  filler cells ahead of detailed routing
# ==============================================================================

# The stock flow fills after detailed routing, where the router's DRC never
# sees the fillers. Placed here, they are part of the routed check.
filler_placement $::env(FILL_CELLS)
check_placement
