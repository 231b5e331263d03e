{{title}}
.options temp={{temp}}
{{models}}
.include {{netlist}}

vdd vdd 0 {{vdd}}
{{instances}}

.control
ac lin 1 {{frequency}} {{frequency}}
{{prints}}
.endc
.end
