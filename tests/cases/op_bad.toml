# schematics from which the op bench must refuse to be written

[no_ends]
says = "no .ends"
text = """
.subckt micromixer VCC VSS RFIN LOP LON IFP IFN EN1 EN2
XQ1 VCC VSS VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u
"""

[no_hbt]
says = "holds no HBT"
text = """
.subckt micromixer VCC VSS RFIN LOP LON IFP IFN EN1 EN2
R1 VCC VSS 1k
.ends micromixer
"""

[three_pin_hbt]
says = "needs pins"
text = """
.subckt micromixer VCC VSS RFIN LOP LON IFP IFN EN1 EN2
XQ1 VCC VSS VSS npn13G2 Nx=1
.ends micromixer
"""

[unknown_cell]
says = "unknown subcircuit"
text = """
.subckt micromixer VCC VSS RFIN LOP LON IFP IFN EN1 EN2
XQ1 VCC VSS VSS VSS npn_nokit Nx=1
.ends micromixer
"""

[wrong_ports]
says = "ports"
text = """
.subckt micromixer VCC VSS RFIN
XQ1 VCC VSS VSS VSS npn13G2 Nx=1
.ends micromixer
"""

[no_top]
says = "no subcircuit micromixer"
text = """
.subckt other A B
XQ1 A B B B npn13G2 Nx=1
.ends other
"""

[stray_element]
says = "outside a subcircuit"
text = """
XQ1 VCC VSS VSS VSS npn13G2 Nx=1
.subckt micromixer VCC VSS RFIN LOP LON IFP IFN EN1 EN2
.ends micromixer
"""

[unreadable_line]
says = "cannot read"
text = """
.subckt micromixer VCC VSS RFIN LOP LON IFP IFN EN1 EN2
XQ1 VCC VSS VSS VSS npn13G2 Nx=1
@@ 3e
.ends micromixer
"""

[short_subcircuit_call]
says = "has 1 nodes"
text = """
.subckt inner A B
XQ1 A B B B npn13G2 Nx=1
.ends inner
.subckt micromixer VCC VSS RFIN LOP LON IFP IFN EN1 EN2
XI VCC inner
.ends micromixer
"""

[truncated]
says = "has no .ends"
text = """
.subckt mixer_co
"""

[bare_q_element]
says = "bare Q element"
text = """
.subckt micromixer VCC VSS RFIN LOP LON IFP IFN EN1 EN2
XQ1 VCC VSS VSS VSS npn13G2 Nx=1
Q2 VCC VSS VSS npnmodel
.ends micromixer
"""

[included_file]
says = "may hide devices"
text = """
.include more_devices.spice
.subckt micromixer VCC VSS RFIN LOP LON IFP IFN EN1 EN2
XQ1 VCC VSS VSS VSS npn13G2 Nx=1
.ends micromixer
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
.subckt micromixer VCC VSS RFIN LOP LON IFP IFN EN1 EN2
XI VCC VSS inner
.ends micromixer
"""
