* {{tag}}: {{cell}} output {{edge}} through {{resistance}} ohm into {{capacitance}} F and its receiver
v{{tag}}_in {{tag}}_in 0 {{input}}
{{driver}}
r{{tag}} {{tag}}_out {{tag}}_net {{resistance}}
c{{tag}} {{tag}}_net 0 {{capacitance}}
{{receiver}}
