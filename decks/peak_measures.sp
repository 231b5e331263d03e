meas tran {{tag}}_quiet FIND v({{tag}}_vfar) AT={{settle}}
meas tran {{tag}}_max MAX v({{tag}}_vfar) FROM={{edge}} TO={{stop}}
meas tran {{tag}}_min MIN v({{tag}}_vfar) FROM={{edge}} TO={{stop}}
