* balance cases without wire resistance: A and B equal, C 5.1 % and D 4.9 % above A
.subckt balance_c A B C D VSS
X0 A C VSS VSS npn13g2 nx=1
X1 B D VSS VSS npn13g2
+ nx=1
Cw0 A B 2f
Cw1 A VSS 8e-15
Cw2 B VSS 8.0fF
Cw3 C VSS 10.51f
Cw4 D VSS 10.49f $ trailing comment
Rfloat0 D 0 1e15
.ends balance_c
