v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Tap and supply strap of the precharge row, with PREB passing through. It holds no device.} -200 -380 0 0 0.3 0.3 {}
C {iopin.sym} -200 -300 0 1 {name=p1 lab=PREB}
C {iopin.sym} -200 -280 0 1 {name=p2 lab=VDD}
C {iopin.sym} -200 -260 0 1 {name=p3 lab=VSS}
