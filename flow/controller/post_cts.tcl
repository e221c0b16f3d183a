# SAR controller repair after the tree

# Read the constraints again with the tree propagated
set ::clock_tree_built 1
source $::env(CONTROLLER_SDC)

# Repair setup and hold, then legalise
repair_timing_helper
detailed_placement
check_placement -verbose
