# Port budgets and crossings against the built tree; the flow has dropped SDC_FILE by now
set ::clock_tree_built 1
source $::env(BELFRY_SDC)
repair_timing_helper
detailed_placement
