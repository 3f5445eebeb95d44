* series chain: 100 + 200 + 300 ohm from the port to the far gate
.subckt chain WL0 BL0 BL1 VSS
R1 WL0 WL0__a 100
R2 WL0__a WL0__b 200
R3 WL0__b WL0__c 300
X1 BL0 WL0__a q0 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1197 pd=1.41 as=0.23648 ps=1.505 w=0.42 l=0.15
X2 BL1 WL0__c q1 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1197 pd=1.41 as=0.23648 ps=1.505 w=0.42 l=0.15
C1 WL0__b VSS 1f
.ends chain
