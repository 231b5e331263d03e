vin{{index}} in{{index}} 0 pulse(0 {{vdd}} {{start}} {{ramp}} {{ramp}} {{width}} 1)
{{instance}}
