* an element this check does not read
.subckt balance_unknown_line A B VSS
Cw0 A VSS 10f
Cw1 B VSS 10f
L0 A B 1n
.ends balance_unknown_line
