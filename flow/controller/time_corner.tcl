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
report_parasitic_annotation -report_unannotated
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -fields {slew cap} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap} -digits 3
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# Count the slew, capacitance and fanout violations at this corner
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "max slew violation count [sta::max_slew_violation_count]"
puts "max capacitance violation count [sta::max_capacitance_violation_count]"
puts "max fanout violation count [sta::max_fanout_violation_count]"

# Check the antenna rule on the routed block
check_antennas

# Trace each output back through buffers to its driver, which must be a register
set register_masters {}
foreach cell [all_registers -cells] {
  dict set register_masters [get_property $cell ref_name] 1
}
set checked 0
foreach bterm [[ord::get_db_block] getBTerms] {
  if {[$bterm getIoType] != "OUTPUT"} {
    continue
  }
  set net [$bterm getNet]
  set chain {}
  set verdict unregistered
  while {$net != "NULL"} {
    set drivers {}
    foreach iterm [$net getITerms] {
      if {[$iterm isOutputSignal]} {
        lappend drivers $iterm
      }
    }
    if {[llength $drivers] != 1} {
      set verdict undriven
      break
    }
    set instance [[lindex $drivers 0] getInst]
    set master [[$instance getMaster] getName]
    lappend chain "[$instance getName]:$master"
    if {[dict exists $register_masters $master]} {
      set verdict registered
      break
    }
    if {![get_property [get_lib_cells */$master] is_buffer]} {
      break
    }
    set net [[$instance findITerm A] getNet]
  }
  puts "output [$bterm getName] $verdict [join $chain { <- }]"
  incr checked
}
puts "checked the drivers of $checked output ports"
