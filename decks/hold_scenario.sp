* {{tag}}: {{cell}} output held {{quiet}}, forced off its rail to {{steps}} % of VDD in turn
v{{tag}}_in {{tag}}_in 0 {{input}}
{{driver}}
v{{tag}}_force {{tag}}_out 0 {{forced}}
