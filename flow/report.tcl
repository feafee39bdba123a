# Timing or power of the routed logic at one corner, read afresh from the final database and SPEF

read_liberty $::env(KAYTAP_LIB)
read_db $::env(KAYTAP_RESULTS)/6_final.odb
read_spef $::env(KAYTAP_RESULTS)/6_final.spef
puts "corner $::env(KAYTAP_CORNER) [file tail $::env(KAYTAP_LIB)]"

if {$::env(KAYTAP_CORNER) eq "typical"} {
  report_design_area
  report_cell_usage

  # Standby stops clk_div and every input holds still, so only leakage is left. This comes before the
  # SDC, because deleting a clock that input delays refer to crashes OpenSTA.
  set_power_activity -input -density 0
  set_power_activity -global -density 0
  puts "power standby"
  report_power -digits 4
  unset_power_activity -input
  unset_power_activity -global
}

set ::clock_tree_built 1
source $::env(KAYTAP_SDC)
set_propagated_clock [all_clocks]

if {$::env(KAYTAP_CORNER) eq "typical"} {
  # Active at the fastest clk_div, with OpenSTA's default input activity
  create_clock -name clk_div -period 10.0 [get_ports clk_div]
  set_propagated_clock [all_clocks]
  puts "power active"
  report_power -digits 4
} else {
  check_setup -verbose
  report_checks -path_delay max -group_path_count 3 -digits 3
  report_checks -path_delay min -group_path_count 3 -digits 3
}

puts "end of report"
