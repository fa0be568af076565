{% for text in parts %}
{{ text }}
{%- endfor %}
* lo_buffer: limiting npn pair with rppd loads, terminated input, cmim coupling to the quad bases
.subckt lo_buffer VCC VSS LOP LON QBP QBN TAIL VLB
* input termination, RTP and RTN of two parallel halves each
XRT LOP VLB LON VLB VSS rppd_pair_lo_term
* limiting pair, drawn between two shorted dummies
XQL1 BN LOP TAIL VSS npn13G2 Nx={{ buffer.nx }} le=0.9u we=0.07u
XQL2 BP LON TAIL VSS npn13G2 Nx={{ buffer.nx }} le=0.9u we=0.07u
* loads, RLP and RLN of two segments each
XRL VCC BP BN VCC VSS rppd_pair_lo_load
* coupling to the quad bases, CP and CN of {{ buffer.coupling_units }} units each
XC BP QBP BN QBN VSS cmim_array_lo_coupling
.ends lo_buffer
