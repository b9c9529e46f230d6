# Repair after the clock tree

# time the ports against the built tree
set ::clock_tree_built 1
source $::env(PLL_LOGIC_SDC)

repair_timing_helper
detailed_placement
