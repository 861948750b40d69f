# Timing is repaired here, not in the stock step, so that the constraints are read
# again with the clock propagated through the built tree.
set ::clock_tree_built 1
source $::env(LOGIC_SDC)
repair_timing_helper
detailed_placement
