# ------------------------------------------------------------------------------
# post_cts.tcl  Port delays against the built tree, then repair
# ------------------------------------------------------------------------------

# The SDC measures the tree once clock_tree_built is set, and the flow has
# dropped SDC_FILE by this step, so the path comes under its own name.
set ::clock_tree_built 1
source $::env(FLOW_SDC)

repair_timing_helper
source [file join [file dirname [info script]] tie_padding.tcl]
detailed_placement
