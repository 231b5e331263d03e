* udcap glitch bench {{case}}
* victim quiet low with rising aggressor, quiet high with falling aggressor, holding resistance
{{models}}
.include cells.spice
.param vdd={{vdd}}
vsupply vdd 0 {vdd}

{{line}}

{{scenarios}}

.control
tran {{step}} {{stop}}
meas tran supply FIND v(vdd) AT={{settle}}
let level_lo = supply*0.1
let level_hi = supply*0.9
{{measures}}
.endc
.end
