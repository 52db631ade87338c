# one corner a session, so that the forwarded strobe never mixes corners
set corner $::env(TIMING_CORNER)
set results $::env(RESULTS_DIR)

foreach lib $::env(TIMING_LIBS) {
  read_liberty $lib
}
read_db $results/6_final.odb
read_sdc $::env(PROJECT_ROOT)/flow/sar_logic.sdc
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

puts "corner $corner"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_tns -digits 4
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "max slew violations [sta::max_slew_violation_count]"
puts "max cap violations [sta::max_capacitance_violation_count]"
puts "max fanout violations [sta::max_fanout_violation_count]"

# cmp settles about once a bit; rst_n, pd and mode stand still in a run
if {$corner == "typical"} {
  set_power_activity -input -activity 0.5
  set_power_activity -input_ports {rst_n pd mode} -activity 0
  report_power -digits 6
}
