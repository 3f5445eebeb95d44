* a device parameter with no value
.subckt garbled WL0 BL0 VSS
R1 WL0 WL0__a 100
X1 BL0 WL0__a q VSS sky130_fd_pr__nfet_01v8_lvt w= l=0.15
.ends garbled
