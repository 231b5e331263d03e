meas tran {{tag}}_amslew TRIG v({{tag}}_amid) VAL=$&{{aggressor_first}} {{aggressor_crossing}}=1 TARG v({{tag}}_amid) VAL=$&{{aggressor_second}} {{aggressor_crossing}}=1
meas tran {{tag}}_amt50 WHEN v({{tag}}_amid)=$&level_mid {{aggressor_crossing}}=1
