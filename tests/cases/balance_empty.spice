* devices only, no parasitic capacitor
.subckt balance_empty A B VSS
X0 A B VSS VSS npn13g2 nx=1
.ends balance_empty
