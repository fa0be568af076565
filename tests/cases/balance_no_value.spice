* a capacitor line without its value
.subckt balance_no_value A B VSS
Cw0 A VSS 10f
Cw1 B VSS
.ends balance_no_value
