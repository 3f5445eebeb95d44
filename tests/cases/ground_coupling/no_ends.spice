* no ends
.subckt tiny A VSS
X0 A A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Cw0 A VSS 1e-16
