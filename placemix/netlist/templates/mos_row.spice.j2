* {{ cell }}: row of {{ model }} devices{% if dummies %}, a tied dummy at each end{% endif %}

.subckt {{ cell }} {{ ports }}
* drain gate source bulk
{% for name, drain, gate, source, w, l in devices %}
X{{ name }} {{ drain }} {{ gate }} {{ source }} {{ bulk }} {{ model }} w={{ w }} l={{ l }} ng=1
{% endfor %}
.ends {{ cell }}
