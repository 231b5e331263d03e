# INPUTS
foreach variable {UDCAP_LIBERTY UDCAP_VERILOG UDCAP_SPEF UDCAP_INPUT_TRANSITION_NS UDCAP_LOAD_FF UDCAP_SDF} {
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

source [file join [file dirname [info script]] path_checks.tcl]

# SDF
# sta/sdf.tcl reads it back in a session of its own.
write_sdf -digits 6 -no_timestamp $::env(UDCAP_SDF)
puts "udcap path: end of report"
