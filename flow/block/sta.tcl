# setup and hold of the routed block at the typical corner, on its extracted parasitics
foreach name {LIBERTY NETLIST SDC SPEF} {
  if { ![info exists ::env($name)] || ![file readable $::env($name)] } {
    puts stderr "sta: no readable file in $name"
    exit 1
  }
}
read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design yarrow_block
read_sdc $::env(SDC)
read_spef $::env(SPEF)
set_propagated_clock [all_clocks]

report_checks -path_delay max -fields {slew cap input_pins} -digits 3
report_checks -path_delay min -fields {slew cap input_pins} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_clock_skew -setup -digits 3
report_clock_skew -hold -digits 3
report_clock_latency -digits 3

puts "setup slack [format %.3f [sta::time_sta_ui [sta::worst_slack_cmd max]]] ns"
puts "hold slack [format %.3f [sta::time_sta_ui [sta::worst_slack_cmd min]]] ns"
exit 0
