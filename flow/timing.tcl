# one corner a session, so that clock latencies never mix corners
source [file join [file dirname [info script]] routed.tcl]

puts "flow_check_setup begin"
check_setup -verbose -no_input_delay -no_output_delay -multiple_clock -no_clock \
  -unconstrained_endpoints -loops -generated_clocks
puts "flow_check_setup end"

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

set electrical [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count] \
  + [sta::max_fanout_violation_count]}]
puts "flow_timing corner $::env(FLOW_CORNER)"
puts "flow_timing setup_slack_ns [worst_slack -max]"
puts "flow_timing hold_slack_ns [worst_slack -min]"
puts "flow_timing electrical_violations $electrical"
