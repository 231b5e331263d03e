meas tran {{tag}}_i FIND i(v{{tag}}_force) AT={{settle}}
meas tran {{tag}}_mid_i FIND i(v{{tag}}_force) AT={{late}}
