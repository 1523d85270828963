foreach library $::env(FLOW_LIBERTY) {
  read_liberty $library
}
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# parasitics of the routed wires
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RCX_RULES)
write_spef $::env(FLOW_SPEF)
read_spef $::env(FLOW_SPEF)

# one window of slot or gap cycles at a time
set windows [open $::env(FLOW_WINDOWS)]
while {[gets $windows line] >= 0} {
  lassign $line name vcd
  read_vcd -scope power_bench/dut $vcd
  report_activity_annotation
  lassign [sta::design_power [sta::cmd_scene]] internal switching leakage total
  puts "flow_power $name $total $internal $switching $leakage"
}
close $windows
