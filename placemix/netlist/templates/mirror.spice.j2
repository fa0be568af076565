* {{ cell }}: {{ device }} current mirror, {{ input_units }} input to {{ output_units }} output units, a shorted dummy at each row end
.subckt {{ cell }} {{ ports }}
{% if device == "npn" %}
{% set unit = "npn13G2 Nx=1 le=0.9u we=0.07u" %}
{% for index in range(1, input_units + 1) %}
XA{{ index }} IN IN VSS VSS {{ unit }}
{% endfor %}
{% for index in range(1, output_units + 1) %}
XB{{ index }} OUT IN VSS VSS {{ unit }}
{% endfor %}
XD1 VSS VSS VSS VSS {{ unit }}
XD2 VSS VSS VSS VSS {{ unit }}
{% else %}
{% set rail = "VCC" if device == "pmos" else "VSS" %}
{% set unit = ("sg13_hv_pmos" if device == "pmos" else "sg13_hv_nmos") ~ " w=" ~ w ~ " l=" ~ l ~ " ng=1" %}
* drain gate source bulk
{% for index in range(1, input_units + 1) %}
XMA{{ index }} IN IN {{ rail }} {{ rail }} {{ unit }}
{% endfor %}
{% for index in range(1, output_units + 1) %}
XMB{{ index }} OUT IN {{ rail }} {{ rail }} {{ unit }}
{% endfor %}
XMD1 {{ rail }} {{ rail }} {{ rail }} {{ rail }} {{ unit }}
XMD2 {{ rail }} {{ rail }} {{ rail }} {{ rail }} {{ unit }}
{% endif %}
.ends {{ cell }}
