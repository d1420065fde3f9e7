# Timing repair after the clock tree

# Read the constraints again with the tree built, so that the clocks are
# propagated
set ::clock_tree_built 1
source $::env(FLOW_SDC)

# Repair setup, then hold
# Both corners are repaired at the fast corner's 3.0 ns, where the slow corner
# cannot meet the paths between the two clocks. Hold repair may therefore
# worsen setup, which is judged after routing with 4.0 ns at the slow corner.
repair_timing_helper -setup
repair_timing_helper -hold -allow_setup_violations

# Legalise the new buffers
detailed_placement
check_placement -verbose
