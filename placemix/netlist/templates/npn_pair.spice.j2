* {{ cell }}: matched npn13G2 pair in the order {{ order }}, a shorted dummy at each row end
.subckt {{ cell }} {{ ports }}
{% for name, collector, base, emitter in devices %}
X{{ name }} {{ collector }} {{ base }} {{ emitter }} VSS npn13G2 Nx={{ nx }} le=0.9u we=0.07u
{% endfor %}
.ends {{ cell }}
