* {{ cell }}: written by mudbrick from its placement, with the instance names of its GDS

.subckt {{ cell }} {{ ports | join(" ") }}
{% for card in cards -%}
{{ card.name }} {{ card.nets | join(" ") }} {{ card.model }}{% for key, value in card.params %} {{ key }}={{ value }}{% endfor %}
{% endfor -%}
.ends {{ cell }}
