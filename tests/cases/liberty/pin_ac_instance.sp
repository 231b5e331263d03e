vin{{index}} in{{index}} 0 dc {{bias}} ac 1
{{instance}}
