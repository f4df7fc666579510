# Timing repair once the tree is built

# Read the SDC again, so that port delays count from the built tree's mean arrival
set ::clock_tree_built 1
read_sdc $::env(CAL_LOGIC_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
