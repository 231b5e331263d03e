# INPUTS
foreach variable {UDCAP_LIBERTY UDCAP_VERILOG} {
  if {![info exists ::env($variable)] || $::env($variable) eq ""} {
    error "\$$variable is not set"
  }
}

# DESIGN
read_liberty $::env(UDCAP_LIBERTY)
read_verilog $::env(UDCAP_VERILOG)
link_design two_inverters

# CONSTRAINTS
# The input delay on a 10 ns clock gives the input OpenSTA's default activity, so that internal
# and switching power are not zero.
set_cmd_units -time ns -capacitance pF
create_clock -name clock -period 10
set_input_delay 0 -clock clock [get_ports in]
set_output_delay 0 -clock clock [get_ports out]
set_input_transition 0.1 [get_ports in]
set_load 0.01 [get_ports out]

# REPORT
report_power
puts "udcap liberty_use: end of report"
