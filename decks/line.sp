.subckt coupled_line {{ports}}
{{elements}}
.ends coupled_line
