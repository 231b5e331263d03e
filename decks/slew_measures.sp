meas tran {{tag}}_vslew TRIG v({{tag}}_vfar) VAL=$&{{first}} {{output_crossing}}=1 TARG v({{tag}}_vfar) VAL=$&{{second}} {{output_crossing}}=1
