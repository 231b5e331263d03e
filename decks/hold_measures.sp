meas tran {{step}}_i FIND i(v{{tag}}_force) AT={{time}}
