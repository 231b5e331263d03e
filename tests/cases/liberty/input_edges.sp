{{title}}
.options temp={{temp}} reltol=1e-5
{{models}}
.include {{netlist}}

vdd vdd 0 {{vdd}}
vin in 0 pwl({{input}})
{{sides}}
{{instance}}
cload out 0 {{load}}

.control
tran {{step}} {{stop}} 0 {{largest_step}}
meas tran delay trig v(in) val={{half}} {{input_edge}}=1 targ v(out) val={{half}} {{output_edge}}=1
.endc
.end
