* garbled value
.subckt tiny A B VSS
X0 A B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Cw0 A B 1e-1x6
.ends
