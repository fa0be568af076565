{% macro segment(instance, first, second) -%}
X{{ instance }} {{ first }} {{ second }} VSS rppd w={{ width }}u l={{ length }}u b={{ bends }} ps={{ space }}u
{%- endmacro %}
* {{ cell }}: interdigitated rppd pair, {{ segments }} segments in {{ connection }} per resistor
.subckt {{ cell }} A1 A2 B1 B2 VSS
{% for resistor in ("A", "B") %}
{% if connection == "parallel" %}
{% for index in range(segments) %}
{{ segment("R" ~ resistor ~ (index + 1), resistor ~ "1", resistor ~ "2") }}
{% endfor %}
{% else %}
{% set nodes = [resistor ~ "1"] %}
{% for index in range(1, segments) %}
{% set _ = nodes.append("N" ~ resistor ~ index) %}
{% endfor %}
{% set _ = nodes.append(resistor ~ "2") %}
{% for index in range(segments) %}
{{ segment("R" ~ resistor ~ (index + 1), nodes[index], nodes[index + 1]) }}
{% endfor %}
{% endif %}
{% endfor %}
* row-end dummies
{{ segment("RD1", "VSS", "VSS") }}
{{ segment("RD2", "VSS", "VSS") }}
.ends {{ cell }}
