v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Demonstration of the guard_ring primitive: one nfet, its body tied by the p-tap ring to VSS.} -200 -380 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -160 0 0 {name=M1
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -190 0 1 {name=l_m1_d sig_type=std_logic lab=D}
C {lab_pin.sym} -20 -160 0 0 {name=l_m1_g sig_type=std_logic lab=G}
C {lab_pin.sym} 20 -130 0 1 {name=l_m1_s sig_type=std_logic lab=S}
C {lab_pin.sym} 20 -160 0 1 {name=l_m1_b sig_type=std_logic lab=VSS}
C {iopin.sym} -200 -300 0 1 {name=p1 lab=D}
C {iopin.sym} -200 -280 0 1 {name=p2 lab=G}
C {iopin.sym} -200 -260 0 1 {name=p3 lab=S}
C {iopin.sym} -200 -240 0 1 {name=p4 lab=VSS}
