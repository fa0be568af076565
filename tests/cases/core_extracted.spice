* core, extracted
.subckt core A B VSS
R1 A B.n1 100
Rw1 B.n1 B 2.5
Cw0 A VSS 1.5e-15
Cw1 B.n1 VSS 0.5e-15
Cw2 A B 0.2e-15
Cw3 B__label0xt1 VSS 0.3e-15
Cw4 BB VSS 0.1e-15
.ends
