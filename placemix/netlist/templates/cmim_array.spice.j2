* {{ cell }}: cap_cmim units of {{ size }} um in common centroid, ringed by dummies
.subckt {{ cell }} {{ ports | join(" ") }}
{% for suffix in suffixes %}
{% for index in range(1, units + 1) %}
XC{{ suffix }}{{ index }} PLUS{{ suffix }} MINUS{{ suffix }} cap_cmim w={{ size }}u l={{ size }}u
{% endfor %}
{% endfor %}
* dummy ring
{% for index in range(1, dummies + 1) %}
XD{{ index }} VSS VSS cap_cmim w={{ size }}u l={{ size }}u
{% endfor %}
.ends {{ cell }}
