* {{tag}}: input {{input_edge}}, aggressor held {{aggressor_level}}
v{{tag}}_vin {{tag}}_vin 0 {{victim_input}}
v{{tag}}_ain {{tag}}_ain 0 {{aggressor_input}}
{{victim_driver}}
{{aggressor_driver}}
x{{tag}}_line {{tag}}_v0 {{tag}}_vmid {{tag}}_vfar {{tag}}_a0 {{tag}}_amid {{tag}}_afar {{line}}
{{victim_receiver}}
{{aggressor_receiver}}
c{{tag}}_load {{tag}}_vrx 0 {{load}}
