# Worst setup and hold slack of the routed block at one library corner
read_db $::env(FLOW_ODB)
foreach lib $::env(FLOW_LIBS) {
  read_liberty $lib
}
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_SPEF)
set_propagated_clock [all_clocks]

report_units
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 2
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 2

# cells missing from this corner's libraries
# Tap and filler cells have no signal pin and no timing, so only cells with a signal pin count.
set unlinked 0
foreach inst [[ord::get_db_block] getInsts] {
  set master [[$inst getMaster] getName]
  set signal 0
  foreach iterm [$inst getITerms] {
    if {[$iterm getSigType] != "POWER" && [$iterm getSigType] != "GROUND"} {
      set signal 1
    }
  }
  if {$signal && [llength [get_lib_cells -quiet */$master]] == 0} {
    puts "unlinked [$inst getName] $master"
    incr unlinked
  }
}

# drivers without parasitics
# A driver whose net has no load (an unused input or a spare output) has no wire to extract, so it
# is listed but not counted.
sta::with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
set unannotated 0
foreach line [split $annotation "\n"] {
  if {![regexp {^\s+(\S+)\s*$} $line -> driver]} {
    continue
  }
  if {[llength [get_ports -quiet $driver]]} {
    set net [get_nets -quiet $driver]
  } else {
    set net [get_nets -quiet -of_objects [get_pins $driver]]
  }
  set loads 0
  if {[llength $net]} {
    set loads [expr {[llength [get_pins -quiet -of_objects $net -filter "direction == input"]]
                     + [llength [get_ports -quiet -of_objects $net -filter "direction == output"]]}]
  }
  puts "unannotated $driver loads $loads"
  if {$loads} {
    incr unannotated
  }
}

# endpoints without a constraint
sta::with_output_to_variable setup { check_setup -verbose -unconstrained_endpoints }
puts -nonewline $setup
set unconstrained 0
regexp {There (?:are|is) (\d+) unconstrained endpoints?} $setup -> unconstrained

# pi_code's routed arrival
foreach bit {0 1 2 3 4 5} {
  foreach kind {max min} {
    set path [find_timing_paths -to [get_ports "pi_code\[$bit\]"] -path_delay $kind -unconstrained]
    set points [get_property $path points]
    puts [format "pi_code %d %s arrival %.3f" $bit $kind [get_property [lindex $points end] arrival]]
  }
}

puts "corner $::env(FLOW_CORNER)"
puts "check unlinked $unlinked"
puts "check unannotated $unannotated"
puts "check unconstrained $unconstrained"
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
