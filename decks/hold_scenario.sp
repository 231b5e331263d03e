* {{tag}}: {{cell}} output held {{quiet}}, forced {{excursion}} % of VDD toward the other rail
v{{tag}}_in {{tag}}_in 0 {{input}}
{{driver}}
v{{tag}}_force {{tag}}_out 0 {{forced}}
