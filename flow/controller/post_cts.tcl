# SAR controller repair after the tree

# Read the constraints again with the tree propagated
# The stock stage loaded the SDC with an ideal clock, since the SDC propagates the clock only
# once the tree is built, so the repair would miss the tree's latency and skew.
set ::clock_tree_built 1
source $::env(CONTROLLER_SDC)

# Repair setup and hold, then legalise
repair_timing_helper
detailed_placement
check_placement -verbose
