# Port budgets count from the tree's mean arrival, so the SDC is read again before the repair.
set ::clock_tree_built 1
source $::env(LOMTRIM_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
