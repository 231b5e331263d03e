{{title}}
.options temp={{temp}} reltol=1e-4 trtol=1
{{models}}
.include {{netlist}}

vdd vdd 0 {{vdd}}
vin in 0 pulse(0 {{vdd}} {{start}} 1p 1p 1n 1)
{{sides}}
{{instance}}
cload out 0 1f

.control
{{points}}
.endc
.end
