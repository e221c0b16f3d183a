# SAR controller clock-to-output delays at one corner

# Load one corner's Liberty and the routed block
read_liberty $::env(TIMING_LIBERTY)
read_db $::env(TIMING_RESULTS)/6_final.odb

# Read the constraints with the tree propagated
set ::clock_tree_built 1
read_sdc $::env(CONTROLLER_SDC)
read_spef $::env(TIMING_RESULTS)/6_final.spef

# Take the delays without the derate
# The bridges stand for the controller as built, and the 5% derate is sign-off margin.
set_timing_derate -early 1.0
set_timing_derate -late 1.0

# Report one expanded path for the clock port's own arrival
report_parasitic_annotation
report_checks -rise_to [get_ports SAMPLE] -path_delay max -format full_clock_expanded -digits 4

# Print the latest arrival and the slew of each output port and edge
foreach port [get_ports -quiet *] {
  if {[get_property $port direction] != "output"} {
    continue
  }
  set name [get_full_name $port]
  foreach edge {rise fall} {
    set ends [find_timing_paths -${edge}_to $port -path_delay max]
    if {[llength $ends] != 1} {
      puts "output $name $edge has [llength $ends] paths"
      continue
    }
    set arrival [get_property [lindex [get_property [lindex $ends 0] points] end] arrival]
    set slew [get_property $port slew_max_$edge]
    puts [format "output %s %s %.4f %.4f" $name $edge $arrival $slew]
  }
}
