# Timing repair after the clock tree

# read the constraints again, so the port budgets follow the built tree
set ::clock_tree_built 1
source $::env(HAYGM_SDC)

# repair setup and hold at both corners, then legalise
repair_timing_helper
detailed_placement
check_placement -verbose
