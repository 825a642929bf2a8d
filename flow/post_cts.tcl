# Timing repair after the tree, with the port delays read again on the propagated clock
set ::clock_tree_built 1
source $::env(SCRAMBLER_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
