* cut short before .ends
.subckt balance_cut A B VSS
Cw0 A VSS 10f
Cw1 B VSS 10f
