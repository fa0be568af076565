# schematics from which the op bench must refuse to be written

[no_ends]
says = "no .ends"
text = """
.subckt mixer_core VCC VSS RFIN LOP LON IFP IFN IBIAS VBQ
XQ1 VCC VSS VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u
"""

[no_hbt]
says = "holds no HBT"
text = """
.subckt mixer_core VCC VSS RFIN LOP LON IFP IFN IBIAS VBQ
R1 VCC VSS 1k
.ends mixer_core
"""

[three_pin_hbt]
says = "needs pins"
text = """
.subckt mixer_core VCC VSS RFIN LOP LON IFP IFN IBIAS VBQ
XQ1 VCC VSS VSS npn13G2 Nx=1
.ends mixer_core
"""

[unknown_cell]
says = "unknown subcircuit"
text = """
.subckt mixer_core VCC VSS RFIN LOP LON IFP IFN IBIAS VBQ
XQ1 VCC VSS VSS VSS npn_nokit Nx=1
.ends mixer_core
"""

[wrong_ports]
says = "ports"
text = """
.subckt mixer_core VCC VSS RFIN
XQ1 VCC VSS VSS VSS npn13G2 Nx=1
.ends mixer_core
"""

[no_top]
says = "no subcircuit mixer_core"
text = """
.subckt other A B
XQ1 A B B B npn13G2 Nx=1
.ends other
"""

[stray_element]
says = "outside a subcircuit"
text = """
XQ1 VCC VSS VSS VSS npn13G2 Nx=1
.subckt mixer_core VCC VSS RFIN LOP LON IFP IFN IBIAS VBQ
.ends mixer_core
"""

[unreadable_line]
says = "cannot read"
text = """
.subckt mixer_core VCC VSS RFIN LOP LON IFP IFN IBIAS VBQ
XQ1 VCC VSS VSS VSS npn13G2 Nx=1
@@ 3e
.ends mixer_core
"""

[short_subcircuit_call]
says = "has 1 nodes"
text = """
.subckt inner A B
XQ1 A B B B npn13G2 Nx=1
.ends inner
.subckt mixer_core VCC VSS RFIN LOP LON IFP IFN IBIAS VBQ
XI VCC inner
.ends mixer_core
"""

[truncated]
says = "has no .ends"
text = """
.subckt mixer_co
"""

[bare_q_element]
says = "bare Q element"
text = """
.subckt mixer_core VCC VSS RFIN LOP LON IFP IFN IBIAS VBQ
XQ1 VCC VSS VSS VSS npn13G2 Nx=1
Q2 VCC VSS VSS npnmodel
.ends mixer_core
"""

[included_file]
says = "may hide devices"
text = """
.include more_devices.spice
.subckt mixer_core VCC VSS RFIN LOP LON IFP IFN IBIAS VBQ
XQ1 VCC VSS VSS VSS npn13G2 Nx=1
.ends mixer_core
"""

[defined_twice]
says = "defined twice"
text = """
.subckt inner A B
XQ1 A B B B npn13G2 Nx=1
.ends inner
.subckt inner A B
R1 A B 1k
.ends inner
.subckt mixer_core VCC VSS RFIN LOP LON IFP IFN IBIAS VBQ
XI VCC VSS inner
.ends mixer_core
"""
