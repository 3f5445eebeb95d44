* no ground port
.subckt tiny A B
X0 A B A A sky130_fd_pr__nfet_01v8 w=1 l=0.15
C0 A B 1e-18
.ends
