{{title}}
.options temp={{temp}}
{{models}}
.include {{netlist}}

vrail rail 0 {{vdd}}
vreturn ground 0 0
va a 0 {{a}}
vb b 0 {{b}}
{{instance}}

.control
op
let returned = i(vreturn)
print returned
.endc
.end
