{% for text in parts %}
{{ text }}
{%- endfor %}
{% macro pmos(name, d, g, s, part) -%}
X{{ name }} {{ d }} {{ g }} {{ s }} VCC sg13_hv_pmos w={{ part.w_um }}u l={{ part.l_um }}u ng=1
{%- endmacro %}
{% macro nmos(name, d, g, s, part) -%}
X{{ name }} {{ d }} {{ g }} {{ s }} VSS sg13_hv_nmos w={{ part.w_um }}u l={{ part.l_um }}u ng=1
{%- endmacro %}
{% macro npn(name, c, b) -%}
X{{ name }} {{ c }} {{ b }} VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u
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
* bias_dac: bandgap current reference with start-up, mode-switched mirrors and a quad base bias that follows the input stage
* resistors and filters in the cells of the layout; unit and npn dummies are shorted and left out
.subckt bias_dac VCC VSS EN1 EN2 IBIAS VBQ TAIL VLB
* reference, self-biased, QA of {{ dac.counts.reference }} devices and QB of {{ dac.counts.reference * dac.ratio }}
{{ sources("PA", "GN", dac.counts.branch) }}
{% for index in range(1, dac.counts.branch + 1) %}
{{ pmos("PB" ~ index, "PG", "PG", "VCC", dac.pmos_unit) }}
{% endfor %}
{{ nmos("NA", "GN", "GN", "A", dac.cascode) }}
{{ nmos("NB", "PG", "GN", "B", dac.cascode) }}
{% for index in range(1, dac.counts.reference + 1) %}
{{ npn("QA" ~ index, "A", "A") }}
{% endfor %}
{% for index in range(1, dac.counts.reference * dac.ratio + 1) %}
{{ npn("QB" ~ index, "D", "D") }}
{% endfor %}
XR1 B D VSS rppd_single_dac_ptat
* R2A from A and R2B from B to VSS
XR2 A VSS B VSS VSS rppd_pair_dac_ctat
* gate line filter, the bottom plates on VCC
XCF PG VCC VSS cmim_array_dac_pg
* start-up: K stays high, and NK pulls PG down, until the replica of branch A carries current
{{ sources("PS", "K", dac.counts.startup) }}
{{ nmos("NC", "S1", "GN", "Y", dac.replica) }}
{% for index in range(1, dac.counts.replica + 1) %}
{{ npn("QR" ~ index, "Y", "Y") }}
{% endfor %}
{{ pmos("PRD", "S1", "S1", "VCC", dac.pmos_unit) }}
{{ pmos("PR", "S2", "S1", "VCC", dac.pmos_unit) }}
{{ nmos("NSD", "S2", "S2", "VSS", dac.nmos_unit) }}
{% for index in range(1, dac.counts.pulldown + 1) %}
{{ nmos("NR" ~ index, "K", "S2", "VSS", dac.nmos_unit) }}
{% endfor %}
{% for index in range(1, dac.counts.pullup + 1) %}
{{ pmos("PK" ~ index, "K" if loop.last else "KP" ~ index, "VSS", "VCC" if loop.first else "KP" ~ (index - 1), dac.pullup) }}
{% endfor %}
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
* quad base bias: NF follows IBIAS, ND puts H back on it, and the divider taps VBQ between H and VCC
{{ nmos("NF", "VCC", "IBIAS", "F", dac.follower) }}
{{ nmos("ND", "H", "H", "F", dac.follower) }}
XRF F VSS VSS rppd_single_dac_sink
XRS VBQ H VSS rppd_single_dac_divider_bottom
XRT VCC VBQ VSS rppd_single_dac_divider_top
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
