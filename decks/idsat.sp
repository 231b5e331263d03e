{{title}}
.options temp={{temp}}
.lib "{{models}}" {{section}}
.include "{{netlist}}"

vsupply supply 0 {{vdd}}

* DEVICES
vnfet nfet_drain 0 {{vdd}}
xnfet nfet_drain supply 0 0 {{nfet_model}} w={{nfet_w}} l={{nfet_l}}
vpfet pfet_drain 0 0
xpfet pfet_drain 0 supply supply {{pfet_model}} w={{pfet_w}} l={{pfet_l}}

* WHOLE CELL
* The output is held at the rail that the input drives it away from, so every finger of one
* polarity conducts at |Vgs| = |Vds| = VDD and the other polarity carries no current.
vpull_down pull_down 0 {{vdd}}
{{pull_down}}
vpull_up pull_up 0 0
{{pull_up}}

.control
op
let idsat_nfet = -i(vnfet)
let idsat_pfet = i(vpfet)
let cell_nfet = -i(vpull_down)
let cell_pfet = i(vpull_up)
print idsat_nfet idsat_pfet cell_nfet cell_pfet
.endc
.end
