* {{tag}}: {{cell}} output held {{quiet}}, {{current}} A drawn toward the other rail
v{{tag}}_in {{tag}}_in 0 {{input}}
{{driver}}
i{{tag}} {{current_from}} {{current_to}} {{current}}
