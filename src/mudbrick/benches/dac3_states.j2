{% macro element_on(element) %}
alter @eswpp{{ element }}[gain] = 0
alter @eswpc{{ element }}[gain] = 1
alter @eswnn{{ element }}[gain] = 1
alter @eswnc{{ element }}[gain] = 0
{%- endmacro %}
{% macro element_off(element) %}
alter @eswpp{{ element }}[gain] = 1
alter @eswpc{{ element }}[gain] = 0
alter @eswnn{{ element }}[gain] = 0
alter @eswnc{{ element }}[gain] = 1
{%- endmacro %}
