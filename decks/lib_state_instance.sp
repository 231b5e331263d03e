vdd{{index}} vdd{{index}} 0 {{vdd}}
{{instance}}
