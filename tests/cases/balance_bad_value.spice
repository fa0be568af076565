* a capacitor value that is no number
.subckt balance_bad_value A B VSS
Cw0 A VSS 10f
Cw1 B VSS 1.0.0f
.ends balance_bad_value
