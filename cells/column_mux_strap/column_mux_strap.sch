v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Tap and supply strap of the column mux row, with the select lines passing through. It holds no device.} -200 -380 0 0 0.3 0.3 {}
C {iopin.sym} -200 -300 0 1 {name=p1 lab=SEL0}
C {iopin.sym} -200 -280 0 1 {name=p2 lab=SEL1}
C {iopin.sym} -200 -260 0 1 {name=p3 lab=SEL2}
C {iopin.sym} -200 -240 0 1 {name=p4 lab=SEL3}
C {iopin.sym} -200 -220 0 1 {name=p5 lab=SELB0}
C {iopin.sym} -200 -200 0 1 {name=p6 lab=SELB1}
C {iopin.sym} -200 -180 0 1 {name=p7 lab=SELB2}
C {iopin.sym} -200 -160 0 1 {name=p8 lab=SELB3}
C {iopin.sym} -200 -140 0 1 {name=p9 lab=VDD}
C {iopin.sym} -200 -120 0 1 {name=p10 lab=VSS}
