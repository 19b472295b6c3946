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

puts "corner $::env(FLOW_CORNER)"
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
