* two-cell block for the substitution tests
.subckt core A B VSS
R1 A B 100
.ends core
.subckt top IN OUT VSS
XCORE IN OUT VSS core
.ends top
