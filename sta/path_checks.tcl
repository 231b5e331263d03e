# CONSTRAINTS
# The side inputs stand at the levels that the deck ties them to.
set_cmd_units -time ns -capacitance fF
foreach {port level} {side_high 1 side_low 0} {
  if {[get_ports -quiet $port] ne ""} {
    set_case_analysis $level [get_ports $port]
  }
}
set_input_transition $::env(UDCAP_INPUT_TRANSITION_NS) [get_ports vin]
set_load $::env(UDCAP_LOAD_FF) [get_ports vout]

# REPORTS
report_units
foreach edge {rise fall} {
  puts "udcap path: input $edge"
  report_checks -unconstrained -${edge}_from [get_ports vin] -to [get_ports vout] -format full -fields {slew cap input_pins} -digits 6
}
