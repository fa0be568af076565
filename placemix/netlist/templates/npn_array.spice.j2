* {{ cell }}: diode-connected npn13G2 array, rows {{ rows | join(" ") }} from the top, in a ring of {{ dummies }} shorted dummies
.subckt {{ cell }} {{ ports }}
{% set unit = "npn13G2 Nx=1 le=0.9u we=0.07u" %}
{% for letter, net, count in groups %}
{% for index in range(1, count + 1) %}
X{{ letter }}{{ index }} {{ net }} {{ net }} VSS VSS {{ unit }}
{% endfor %}
{% endfor %}
{% for index in range(1, dummies + 1) %}
XD{{ index }} VSS VSS VSS VSS {{ unit }}
{% endfor %}
.ends {{ cell }}
