{{pilot}}
* input fall right after the rise has settled, as a table built edge after edge would see it
alter @vin[pulse] = [ 0 {{vdd}} {{start}} {{ramp}} {{ramp}} $p{{index}}_first_window 1 ]
let p{{index}}_fall_stop = {{start}} + {{ramp}} + $p{{index}}_first_window + $p{{index}}_second_window
set p{{index}}_fall_stop = $&p{{index}}_fall_stop
tran $p{{index}}_step $p{{index}}_fall_stop 0 $p{{index}}_step
meas tran p{{index}}_switched_second_delay trig v(in) val={{half}} fall=1 targ v(out) val={{half}} {{second}}=1
destroy all

* input rise right after the fall has settled
alter @vin[pulse] = [ {{vdd}} 0 {{start}} {{ramp}} {{ramp}} $p{{index}}_second_window 1 ]
let p{{index}}_rise_stop = {{start}} + {{ramp}} + $p{{index}}_second_window + $p{{index}}_first_window
set p{{index}}_rise_stop = $&p{{index}}_rise_stop
tran $p{{index}}_step $p{{index}}_rise_stop 0 $p{{index}}_step
meas tran p{{index}}_switched_first_delay trig v(in) val={{half}} rise=1 targ v(out) val={{half}} {{first}}=1
destroy all
