* point {{index}}: transition {{transition}} s, load {{load}} F
alter cload = {{load}}
alter @vin[pulse] = [ 0 {{vdd}} {{start}} {{ramp}} {{ramp}} {{pilot_width}} 1 ]
tran {{pilot_step}} {{pilot_stop}} 0 {{pilot_step}}
meas tran p{{index}}_pilot_first_slew trig v(out) val={{first_from}} {{first}}=1 targ v(out) val={{first_to}} {{first}}=1
meas tran p{{index}}_pilot_second_slew trig v(out) val={{second_from}} {{second}}=1 targ v(out) val={{second_to}} {{second}}=1
* A strong buffer's output bumps off its rail while its input ramps, which a settle level of 1 %
* can see, so each settle time is searched only after its own input edge.
meas tran p{{index}}_pilot_first_end when v(out)={{first_settled}} {{first}}=1 td={{start}}
meas tran p{{index}}_pilot_second_end when v(out)={{second_settled}} {{second}}=1 td={{pilot_second_start}}
let p{{index}}_slew = (p{{index}}_pilot_first_slew lt p{{index}}_pilot_second_slew) ? p{{index}}_pilot_first_slew : p{{index}}_pilot_second_slew
let p{{index}}_step = p{{index}}_slew / {{steps_per_slew}}
let p{{index}}_first_window = {{settle_factor}} * (p{{index}}_pilot_first_end - {{start}})
let p{{index}}_second_window = {{settle_factor}} * (p{{index}}_pilot_second_end - {{pilot_second_start}})
let p{{index}}_first_stop = {{start}} + p{{index}}_first_window
let p{{index}}_second_stop = {{start}} + p{{index}}_second_window
print p{{index}}_step p{{index}}_first_stop p{{index}}_second_stop
set p{{index}}_step = $&p{{index}}_step
set p{{index}}_first_window = $&p{{index}}_first_window
set p{{index}}_second_window = $&p{{index}}_second_window
set p{{index}}_first_stop = $&p{{index}}_first_stop
set p{{index}}_second_stop = $&p{{index}}_second_stop
destroy all
