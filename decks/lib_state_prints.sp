let s{{index}}_current = -i(vdd{{index}})
let s{{index}}_output = v(out{{index}})
print s{{index}}_current s{{index}}_output
