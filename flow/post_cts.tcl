# Timing repair after the clock tree

# Read the port budgets again against the built tree
set ::clock_tree_built 1
source $::env(NEWDIP_SDC)

# Repair setup and hold, then legalise
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
