{% macro rppd(name, a, b, part) -%}
X{{ name }} {{ a }} {{ b }} VSS rppd w={{ part.w_um }}u l={{ part.l_um }}u b={{ part.b }}
{%- endmacro %}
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
{{ rppd("R1", "B", "D", dac.resistors.ptat) }}
{{ rppd("R2A", "A", "VSS", dac.resistors.ctat) }}
{{ rppd("R2B", "B", "VSS", dac.resistors.ctat) }}
{% for index in range(1, dac.filter_units + 1) %}
XCF{{ index }} VCC PG cap_cmim w={{ dac.cmim_um }}u l={{ dac.cmim_um }}u
{% endfor %}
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
{{ rppd("RQ0", "VBQ", "Q1", dac.resistors.quad_top) }}
{{ rppd("RQ1", "Q1", "Q2", dac.resistors.quad_step1) }}
{{ nmos("SQ1", "Q1", "EN1", "Q2", dac.switch_n) }}
{{ rppd("RQ2", "Q2", "VSS", dac.resistors.quad_step2) }}
{{ nmos("SQ2", "Q2", "EN2", "VSS", dac.switch_n) }}
{% for index in range(1, dac.quad_filter_units + 1) %}
XCQ{{ index }} VBQ VSS cap_cmim w={{ dac.cmim_um }}u l={{ dac.cmim_um }}u
{% endfor %}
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
{{ rppd("RL", "VCC", "VLB", dac.resistors.lo_base) }}
{{ sinks("NL", "VLB", dac.counts.lo_base) }}
.ends bias_dac
