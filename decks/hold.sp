* udcap holding resistance of the bench drivers {{case}}
{{models}}
.include cells.spice
.param vdd={{vdd}}
vsupply vdd 0 {vdd}

{{scenarios}}

.control
tran {{step}} {{stop}}
meas tran supply FIND v(vdd) AT={{settle}}
{{measures}}
.endc
.end
