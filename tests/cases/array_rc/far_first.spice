* the far gate's node and device come first in the file
.subckt far_first WL0 BL1 BLB1 VSS
X1 BLB1 WL0__far qb VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
X2 BL1 WL0__near q VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
R1 WL0__near WL0__far 500
R2 WL0 WL0__near 1000
.ends far_first
