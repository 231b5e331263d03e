* udcap timed path bench {{case}}
* victim driver input to receiver output through the table-built line of line.spef, aggressor held, receiver into {{load}} F
{{models}}
.include cells.spice
.option klu
.param vdd={{vdd}}
vsupply vdd 0 {vdd}

{{line}}

{{scenarios}}

.control
tran {{step}} {{stop}}
meas tran supply FIND v(vdd) AT={{settle}}
let level_mid = supply*0.5
{{measures}}
.endc
.end
