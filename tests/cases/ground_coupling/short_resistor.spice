* resistor with a missing value
.subckt tiny A B VSS
X0 A B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
R0 A B
.ends
