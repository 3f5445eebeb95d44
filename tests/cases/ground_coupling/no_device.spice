* no device
.subckt tiny A B VSS
R0 A B 10
C0 A B 1e-18
.ends
