meas tran {{tag}}_i FIND i(v{{tag}}_force) AT={{settle}}
