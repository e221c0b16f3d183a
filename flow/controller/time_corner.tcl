# SAR controller timing at one corner

# Load one corner's Liberty and the routed block
read_liberty $::env(TIMING_LIBERTY)
read_db $::env(TIMING_RESULTS)/6_final.odb

# Read the constraints with the tree propagated
set ::clock_tree_built 1
read_sdc $::env(CONTROLLER_SDC)
read_spef $::env(TIMING_RESULTS)/6_final.spef

# Derate by 5% here too, whatever the SDC holds
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Report the checks, then the worst slacks
report_parasitic_annotation
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -fields {slew cap} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap} -digits 3
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
