source [file join [file dirname [info script]] routed.tcl]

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
