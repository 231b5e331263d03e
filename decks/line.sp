.subckt {{name}} {{ports}}
{{elements}}
.ends {{name}}
