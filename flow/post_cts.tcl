# Timing repair after the clock tree

# Read the SDC again so that the port delays count from the built tree's mean arrival
set ::clock_tree_built 1
source $::env(CONTROLLER_SDC)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
