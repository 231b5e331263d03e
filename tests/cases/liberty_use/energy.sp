{{title}}
.options temp={{temp}} reltol=1e-4
{{models}}
.include {{netlist}}

* output rising: the input falls from VDD
vdd_rise vdd_rise 0 {{vdd}}
vin_rise in_rise 0 pwl(0 {{vdd}} {{edge}} {{vdd}} {{edge_end}} 0)
{{rise_instance}}
cload_rise out_rise 0 {{load}}

* output falling: the input rises from 0
vdd_fall vdd_fall 0 {{vdd}}
vin_fall in_fall 0 pwl(0 0 {{edge}} 0 {{edge_end}} {{vdd}})
{{fall_instance}}
cload_fall out_fall 0 {{load}}

.control
tran {{step}} {{stop}} 0 {{step}}
meas tran rise_charge integ i(vdd_rise) from={{edge}} to={{stop}}
meas tran fall_charge integ i(vdd_fall) from={{edge}} to={{stop}}
* the last nanosecond, settled, gives each supply's leakage after its edge
meas tran rise_current avg i(vdd_rise) from={{tail}} to={{stop}}
meas tran fall_current avg i(vdd_fall) from={{tail}} to={{stop}}
meas tran rise_final find v(out_rise) at={{stop}}
meas tran fall_final find v(out_fall) at={{stop}}
.endc
.end
