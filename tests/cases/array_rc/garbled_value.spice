* a resistor value that is not a number
.subckt garbled WL0 VSS
R1 WL0 WL0__a 12x3
.ends garbled
