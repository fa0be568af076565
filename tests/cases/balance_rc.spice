* balance cases with wire resistance, 10 fF on every net
* P and N: 110 ohm from the port to the far end, N through two parallel wires
* Q: 110 ohm, S: 115.61 ohm (5.1 % above Q), T: 115.39 ohm (4.9 % above Q)
.subckt balance_rc P N Q S T VSS
X0 P__a_1_1t0 N__a_2_1t0 VSS VSS npn13g2 nx=1
X1 P__a_1_1t1 N__a_2_1t1 VSS VSS npn13g2 nx=1
X2 Q__a_3_1t0 S__a_4_1t0 T__a_5_1t0 VSS npn13g2 nx=1
Rw0 P P__a_1_1n0 10
Rw1 P__a_1_1n0 P__a_1_1t0 100
Rw2 P__a_1_1n0 P__a_1_1t1 100
Rw3 P__a_1_1t0 P__a_1_1t1 1e13
Rw4 N N__a_2_1n0 10
Rw5 N__a_2_1n0 N__a_2_1t0 200
Rw6 N__a_2_1n0 N__a_2_1t0 200
Rw7 N__a_2_1n0 N__a_2_1t1 100
Rw8 Q Q__a_3_1t0 110
Rw9 S S__a_4_1n0 10
Rw10 S__a_4_1n0 S__a_4_1t0 105.61
Rw11 T T__a_5_1n0 0.01k
Rw12 T__a_5_1n0 T__a_5_1t0 105.39
Cw0 P__a_1_1n0 VSS 4f
Cw1 P__a_1_1t0 VSS 3f
Cw2 P__a_1_1t1 N__a_2_1t1 3f
Cw3 N__a_2_1n0 VSS 4f
Cw4 N__a_2_1t0 VSS 3f
Cw5 Q__a_3_1t0 VSS 10f
Cw6 S__a_4_1t0 VSS 6f
Cw7 S__a_4_1n0 VSS 4f
Cw8 T VSS 5f
Cw9 T__a_5_1t0 VSS 5f
.ends balance_rc
