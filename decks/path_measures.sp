meas tran path_{{tag}} TRIG v({{tag}}_vin) VAL=$&level_mid {{input_crossing}}=1 TARG v({{tag}}_vrx) VAL=$&level_mid {{output_crossing}}=1
meas tran driver_{{tag}} TRIG v({{tag}}_vin) VAL=$&level_mid {{input_crossing}}=1 TARG v({{tag}}_v0) VAL=$&level_mid {{line_crossing}}=1
meas tran wire_{{tag}} TRIG v({{tag}}_v0) VAL=$&level_mid {{line_crossing}}=1 TARG v({{tag}}_vfar) VAL=$&level_mid {{line_crossing}}=1
