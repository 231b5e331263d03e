yosys -import

set here [file dirname [info script]]
set liberty $::env(LIBERTY)
set netlist $::env(NETLIST)

# READ AND SYNTHESISE
read_verilog [file join $here compare4.v]
synth -top compare4 -noabc

# MAP ONTO THE LIBRARY
# ABC's default script less scorr, which only sweeps latches and prints a warning on a network
# without them. synth runs without its own ABC pass for the same reason.
read_liberty -lib $liberty
abc -liberty $liberty -script {+strash;&get,-n;&fraig,-x;&put;dc2;dretime;strash;&get,-n;&dch,-f;&nf;&put}
opt_clean
stat -liberty $liberty

write_verilog -noattr -noexpr $netlist
