meas tran {{tag}}_delay TRIG v({{tag}}_vin) VAL=$&level_mid {{input_crossing}}=1 TARG v({{tag}}_vfar) VAL=$&level_mid {{output_crossing}}=1
