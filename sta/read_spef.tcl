# INPUTS
foreach variable {UDCAP_LIBERTY UDCAP_VERILOG UDCAP_SPEF} {
  if {![info exists ::env($variable)] || $::env($variable) eq ""} {
    error "\$$variable is not set"
  }
}

# DESIGN
read_liberty $::env(UDCAP_LIBERTY)
read_verilog $::env(UDCAP_VERILOG)
link_design bench

# PARASITICS
read_spef $::env(UDCAP_SPEF)

# REPORTS
# Six digits of fF are needed, because the default report of two digits of a pF can't hold
# spef_cap_ratio to 0.1 %.
set_cmd_units -capacitance fF
report_units
report_parasitic_annotation -report_unannotated
report_net -digits 6 victim
report_net -digits 6 aggressor
puts "udcap read_spef: end of report"
