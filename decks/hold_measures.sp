meas tran {{tag}}_v FIND v({{tag}}_out) AT={{settle}}
