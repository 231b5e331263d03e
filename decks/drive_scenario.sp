* {{tag}}: {{cell}} driving {{edge}} into its output held at the other rail, then at half of VDD
v{{tag}}_in {{tag}}_in 0 {{input}}
{{driver}}
v{{tag}}_force {{tag}}_out 0 {{forced}}
