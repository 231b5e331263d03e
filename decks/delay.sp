* udcap delay bench {{case}}
* victim rising and falling with the aggressor quiet, same direction and opposite direction, lumped aggressor
{{models}}
.include cells.spice
* KLU factors the matrix in half the time of the default solver; the met1 gate decks print the same digits at tt
.option klu
.param vdd={{vdd}}
vsupply vdd 0 {vdd}

{{lines}}

{{scenarios}}

.control
tran {{step}} {{stop}}
meas tran supply FIND v(vdd) AT={{settle}}
let level_lo = supply*0.1
let level_20 = supply*0.2
let level_mid = supply*0.5
let level_80 = supply*0.8
let level_hi = supply*0.9
{{measures}}
.endc
.end
