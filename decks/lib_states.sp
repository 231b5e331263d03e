{{title}}
.options temp={{temp}}
{{models}}
.include {{netlist}}

{{instances}}

.control
op
{{prints}}
.endc
.end
