{{pilot}}
* input rise from its DC operating point
alter @vin[pulse] = [ 0 {{vdd}} {{start}} {{ramp}} {{ramp}} 1 4 ]
tran $p{{index}}_step $p{{index}}_first_stop 0 $p{{index}}_step
meas tran p{{index}}_first_initial find v(out) at={{start}}
meas tran p{{index}}_first_delay trig v(in) val={{half}} rise=1 targ v(out) val={{half}} {{first}}=1
meas tran p{{index}}_first_transition trig v(out) val={{first_from}} {{first}}=1 targ v(out) val={{first_to}} {{first}}=1
meas tran p{{index}}_first_charge integ i(vdd) from={{start}} to=$p{{index}}_first_stop
destroy all

* input fall from its DC operating point
alter @vin[pulse] = [ {{vdd}} 0 {{start}} {{ramp}} {{ramp}} 1 4 ]
tran $p{{index}}_step $p{{index}}_second_stop 0 $p{{index}}_step
meas tran p{{index}}_second_initial find v(out) at={{start}}
meas tran p{{index}}_second_delay trig v(in) val={{half}} fall=1 targ v(out) val={{half}} {{second}}=1
meas tran p{{index}}_second_transition trig v(out) val={{second_from}} {{second}}=1 targ v(out) val={{second_to}} {{second}}=1
meas tran p{{index}}_second_charge integ i(vdd) from={{start}} to=$p{{index}}_second_stop
destroy all
