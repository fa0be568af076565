{% macro hbt(name, c, b, e, nx) -%}
X{{ name }} {{ c }} {{ b }} {{ e }} VSS npn13G2 Nx={{ nx }} le=0.9u we=0.07u
{%- endmacro %}
* mixer_core: micromixer input stage, class-AB bias loop, quad and loads
* resistors in the pair and single cells of the layout; npn row dummies are shorted and left out
.subckt mixer_core VCC VSS RFIN LOP LON IFP IFN IBIAS VBQ
XQUAD IFP IFN LOP LON RFP RFN VSS hbt_quad
* common-base half
{% for unit in units %}
{{ hbt("Q1" ~ unit, "RFP", "IBIAS", "E1", core.input_nx) }}
{% endfor %}
XRE1 E1 RFIN VSS rppd_single_emitter
* mirror half, cascoded by Q4
{% for unit in units %}
{{ hbt("Q2" ~ unit, "RFIN", "RFIN", "E2", core.input_nx) }}
{% endfor %}
{% for unit in units %}
{{ hbt("Q3" ~ unit, "C3", "RFIN", "E3", core.input_nx) }}
{% endfor %}
* RE2 from E2 and RE3 from E3 to VSS
XRE E2 VSS E3 VSS VSS rppd_pair_emitter
{% for unit in units %}
{{ hbt("Q4" ~ unit, "RFN", "IBIAS", "C3", core.input_nx) }}
{% endfor %}
* translinear bias stack, RB1 from EB1 to NB and RB2 from EB2 to VSS
{{ hbt("QB1", "IBIAS", "IBIAS", "EB1", core.bias_nx) }}
{{ hbt("QB2", "NB", "NB", "EB2", core.bias_nx) }}
XRB EB1 NB EB2 VSS VSS rppd_pair_bias_emitter
* loads RC1 to IFP and RC2 to IFN
XRC VCC IFP IFN VCC VSS rppd_pair_load
* quad base feed RBQ1 to LOP and RBQ2 to LON
XRBQ VBQ LOP LON VBQ VSS rppd_pair_bias
.ends mixer_core
