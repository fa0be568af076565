{% macro rppd(name, a, b, part) -%}
X{{ name }} {{ a }} {{ b }} VSS rppd w={{ part.w_um }}u l={{ part.l_um }}u b={{ part.b }}
{%- endmacro %}
* lo_buffer: limiting npn pair with rppd loads, terminated input, cmim coupling to the quad bases
.subckt lo_buffer VCC VSS LOP LON QBP QBN TAIL VLB
* input termination
{{ rppd("RTP", "LOP", "VLB", buffer.termination) }}
{{ rppd("RTN", "LON", "VLB", buffer.termination) }}
* limiting pair
XQL1 BN LOP TAIL VSS npn13G2 Nx={{ buffer.nx }} le=0.9u we=0.07u
XQL2 BP LON TAIL VSS npn13G2 Nx={{ buffer.nx }} le=0.9u we=0.07u
{{ rppd("RLN", "VCC", "BN", buffer.load) }}
{{ rppd("RLP", "VCC", "BP", buffer.load) }}
* coupling to the quad bases
{% for index in range(1, buffer.coupling_units + 1) %}
XCP{{ index }} BP QBP cap_cmim w={{ buffer.cmim_um }}u l={{ buffer.cmim_um }}u
XCN{{ index }} BN QBN cap_cmim w={{ buffer.cmim_um }}u l={{ buffer.cmim_um }}u
{% endfor %}
.ends lo_buffer
