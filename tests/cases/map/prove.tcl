yosys -import

set here [file dirname [info script]]
set netlist $::env(NETLIST)
set models $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog/sky130_fd_sc_hd.v

# GOLD
read_verilog [file join $here compare4.v]
yosys rename compare4 gold

# GATE
# The kit's functional models without power pins. UNIT_DELAY is defined empty because the flop
# models name it as a delay and the kit's file leaves it undefined.
read_verilog -DFUNCTIONAL -DUNIT_DELAY= $models
read_verilog $netlist
yosys rename compare4 gate

# PROOF
yosys proc
miter -equiv -flatten -make_assert gold gate miter
hierarchy -top miter
flatten
opt_clean

# A cell left without its model would enter the proof as a free output.
select -assert-none t:sky130_fd_sc_hd__*
sat -verify -prove-asserts -show-ports miter
