{% macro rppd(name, a, b, part) -%}
X{{ name }} {{ a }} {{ b }} VSS rppd w={{ part.w_um }}u l={{ part.l_um }}u b={{ part.b }}
{%- endmacro %}
{% macro hbt(name, c, b, e, nx) -%}
X{{ name }} {{ c }} {{ b }} {{ e }} VSS npn13G2 Nx={{ nx }} le=0.9u we=0.07u
{%- endmacro %}
* mixer_core: micromixer input stage, class-AB bias loop, quad and loads
.subckt mixer_core VCC VSS RFIN LOP LON IFP IFN IBIAS VBQ
XQUAD IFP IFN LOP LON RFP RFN VSS hbt_quad
* common-base half
{% for unit in units %}
{{ hbt("Q1" ~ unit, "RFP", "IBIAS", "E1", core.input_nx) }}
{% endfor %}
{{ rppd("RE1", "E1", "RFIN", resistors.emitter) }}
* mirror half, cascoded by Q4
{% for unit in units %}
{{ hbt("Q2" ~ unit, "RFIN", "RFIN", "E2", core.input_nx) }}
{% endfor %}
{{ rppd("RE2", "E2", "VSS", resistors.emitter) }}
{% for unit in units %}
{{ hbt("Q3" ~ unit, "C3", "RFIN", "E3", core.input_nx) }}
{% endfor %}
{{ rppd("RE3", "E3", "VSS", resistors.emitter) }}
{% for unit in units %}
{{ hbt("Q4" ~ unit, "RFN", "IBIAS", "C3", core.input_nx) }}
{% endfor %}
* translinear bias stack
{{ hbt("QB1", "IBIAS", "IBIAS", "EB1", core.bias_nx) }}
{{ rppd("RB1", "EB1", "NB", resistors.bias_emitter) }}
{{ hbt("QB2", "NB", "NB", "EB2", core.bias_nx) }}
{{ rppd("RB2", "EB2", "VSS", resistors.bias_emitter) }}
* loads
{{ rppd("RC1", "VCC", "IFP", resistors.load) }}
{{ rppd("RC2", "VCC", "IFN", resistors.load) }}
* quad base feed
{{ rppd("RBQ1", "VBQ", "LOP", resistors.quad_bias) }}
{{ rppd("RBQ2", "VBQ", "LON", resistors.quad_bias) }}
.ends mixer_core
