# After the clock tree: read the SDC again, so that the port budgets count from the tree's mean
# arrival, then repair setup and hold against it and legalise the placement.
set ::clock_tree_built 1
source $::env(LOMTRIM_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
