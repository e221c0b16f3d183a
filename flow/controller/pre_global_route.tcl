# SAR controller constraints before global routing

# Read the constraints again before the repair after global routing
# The flow's SDC between stages is written by write_sdc, which leaves out the derate.
set ::clock_tree_built 1
source $::env(CONTROLLER_SDC)
