{% for text in parts %}
{{ text }}
{%- endfor %}
{% macro pmos(name, d, g, s, part) -%}
X{{ name }} {{ d }} {{ g }} {{ s }} VCC sg13_hv_pmos w={{ part.w_um }}u l={{ part.l_um }}u ng=1
{%- endmacro %}
{% macro nmos(name, d, g, s, part) -%}
X{{ name }} {{ d }} {{ g }} {{ s }} VSS sg13_hv_nmos w={{ part.w_um }}u l={{ part.l_um }}u ng=1
{%- endmacro %}
{% macro sources(prefix, drain, count) -%}
{% for index in range(1, count + 1) %}
{{ pmos(prefix ~ index, drain, "PG", "VCC", dac.pmos_unit) }}
{% endfor %}
{%- endmacro %}
{% macro sinks(prefix, drain, count) -%}
{% for index in range(1, count + 1) %}
{{ nmos(prefix ~ index, drain, "NG", "VSS", dac.nmos_unit) }}
{% endfor %}
{%- endmacro %}
* bias_dac: bandgap current reference with start-up, mode-switched mirrors and quad base bias
* resistors and filters in the cells of the layout; unit and npn dummies are shorted and left out
.subckt bias_dac VCC VSS EN1 EN2 IBIAS VBQ TAIL VLB
* reference, self-biased
{{ sources("PA", "GN", dac.counts.branch) }}
{% for index in range(1, dac.counts.branch + 1) %}
{{ pmos("PB" ~ index, "PG", "PG", "VCC", dac.pmos_unit) }}
{% endfor %}
{{ nmos("NA", "GN", "GN", "A", dac.cascode) }}
{{ nmos("NB", "PG", "GN", "B", dac.cascode) }}
XQA A A VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u
{% for index in range(1, dac.ratio + 1) %}
XQB{{ index }} D D VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u
{% endfor %}
XR1 B D VSS rppd_single_dac_ptat
* R2A from A and R2B from B to VSS
XR2 A VSS B VSS VSS rppd_pair_dac_ctat
* gate line filter, the bottom plates on VCC
XCF PG VCC VSS cmim_array_dac_pg
* start-up
{{ sources("PS", "S", dac.counts.startup) }}
{{ nmos("NS", "S", "S", "VSS", dac.nmos_unit) }}
{{ nmos("NI", "K", "S", "VSS", dac.nmos_unit) }}
{{ pmos("PK", "K", "VSS", "VCC", dac.pullup) }}
{{ nmos("NK", "PG", "K", "VSS", dac.kick) }}
* mode inverters
{{ pmos("PI1", "EN1B", "EN1", "VCC", dac.inverter_p) }}
{{ nmos("NI1", "EN1B", "EN1", "VSS", dac.inverter_n) }}
{{ pmos("PI2", "EN2B", "EN2", "VCC", dac.inverter_p) }}
{{ nmos("NI2", "EN2B", "EN2", "VSS", dac.inverter_n) }}
* input stage bias current
{{ sources("PC", "IBIAS", dac.counts.ibias_base) }}
{{ sources("PD", "IB1", dac.counts.ibias_step1) }}
{{ pmos("SW1", "IBIAS", "EN1B", "IB1", dac.switch_p) }}
{{ sources("PE", "IB2", dac.counts.ibias_step2) }}
{{ pmos("SW2", "IBIAS", "EN2B", "IB2", dac.switch_p) }}
* quad base bias string
{{ sources("PQ", "VBQ", dac.counts.quad) }}
XRQ0 VBQ Q1 VSS rppd_single_dac_quad_top
XRQ1 Q1 Q2 VSS rppd_single_dac_quad_step1
{{ nmos("SQ1", "Q1", "EN1", "Q2", dac.switch_n) }}
XRQ2 Q2 VSS VSS rppd_single_dac_quad_step2
{{ nmos("SQ2", "Q2", "EN2", "VSS", dac.switch_n) }}
XCQ VBQ VSS VSS cmim_array_dac_vbq
* nmos mirror feed
{{ sources("PN", "NG", dac.counts.feed) }}
{{ nmos("NG", "NG", "NG", "VSS", dac.nmos_unit) }}
* lo buffer tail
{{ sinks("NT", "TAIL", dac.counts.tail_base) }}
{{ sinks("NU", "T1", dac.counts.tail_step1) }}
{{ nmos("SW3", "TAIL", "EN1", "T1", dac.switch_n) }}
{{ sinks("NV", "T2", dac.counts.tail_step2) }}
{{ nmos("SW4", "TAIL", "EN2", "T2", dac.switch_n) }}
* lo buffer base bias, a fixed drop below VCC
XRL VCC VLB VSS rppd_single_dac_lo_base
{{ sinks("NL", "VLB", dac.counts.lo_base) }}
.ends bias_dac
