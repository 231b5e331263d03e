meas tran {{tag}}_quiet FIND v({{tag}}_vfar) AT={{settle}}
meas tran {{tag}}_max MAX v({{tag}}_vfar) FROM={{edge}} TO={{stop}}
meas tran {{tag}}_min MIN v({{tag}}_vfar) FROM={{edge}} TO={{stop}}
let {{tag}}_uphalf = ({{tag}}_max + {{tag}}_quiet)/2
let {{tag}}_dnhalf = ({{tag}}_min + {{tag}}_quiet)/2
meas tran {{tag}}_up1 WHEN v({{tag}}_vfar)=$&{{tag}}_uphalf RISE=1 FROM={{edge}}
meas tran {{tag}}_up2 WHEN v({{tag}}_vfar)=$&{{tag}}_uphalf FALL=1 FROM={{edge}}
meas tran {{tag}}_dn1 WHEN v({{tag}}_vfar)=$&{{tag}}_dnhalf FALL=1 FROM={{edge}}
meas tran {{tag}}_dn2 WHEN v({{tag}}_vfar)=$&{{tag}}_dnhalf RISE=1 FROM={{edge}}
