* core, extracted, ports in another order
.subckt core B A VSS
R1 A B 100
.ends
