# INPUTS
foreach variable {UDCAP_LIBERTY UDCAP_VERILOG UDCAP_CONSTRAINTS} {
  if {![info exists ::env($variable)] || $::env($variable) eq ""} {
    error "\$$variable is not set"
  }
}

# DESIGN
read_liberty $::env(UDCAP_LIBERTY)
read_verilog $::env(UDCAP_VERILOG)
link_design every_cell

# CONSTRAINTS
# set_input_transition and set_load of every port, in ns and pF
set_cmd_units -time ns -capacitance pF
source $::env(UDCAP_CONSTRAINTS)

# REPORT
report_check_types -max_slew -max_capacitance -violators -digits 4
puts "udcap liberty_use: end of report"
