{{title}}
.options temp={{temp}} reltol=1e-4 trtol=1
{{models}}
.include {{netlist}}

vdd vdd 0 {{vdd}}
{{instances}}

.control
tran {{step}} {{stop}} 0 {{step}}
{{measures}}
.endc
.end
