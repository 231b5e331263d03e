# INPUTS
foreach variable {UDCAP_LIBERTY UDCAP_VERILOG UDCAP_SDF UDCAP_INPUT_TRANSITION_NS UDCAP_LOAD_FF} {
  if {![info exists ::env($variable)] || $::env($variable) eq ""} {
    error "\$$variable is not set"
  }
}

# DESIGN
read_liberty $::env(UDCAP_LIBERTY)
read_verilog $::env(UDCAP_VERILOG)
link_design bench

# DELAYS
# The SDF that sta/path.tcl wrote, read back with no parasitics.
read_sdf $::env(UDCAP_SDF)

source [file join [file dirname [info script]] path_checks.tcl]
puts "udcap path: end of report"
