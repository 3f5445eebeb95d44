* the far gate's piece has capacitance but no resistor to the port
.subckt disconnected WL0 BL1 VSS
R1 WL0 WL0__near 1000
X1 BL1 WL0__near q VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
X2 BL1 WL0__far qb VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
C1 WL0__far VSS 0.2f
.ends disconnected
