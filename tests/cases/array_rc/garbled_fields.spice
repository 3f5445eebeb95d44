* a capacitor line cut short
.subckt garbled WL0 VSS
R1 WL0 WL0__a 100
C1 WL0__a 1f
.ends garbled
