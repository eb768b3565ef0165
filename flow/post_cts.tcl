# Timing repair on the built tree

# Read the constraints again, so that port budgets count from the tree's mean arrival
set ::clock_tree_built 1
read_sdc $::env(SHRIKE_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
