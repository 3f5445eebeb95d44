v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Cross-coupled pair of the layout primitives, demonstration cell.} -200 -380 0 0 0.3 0.3 {}
N 220 -190 220 -160 {lab=Q}
N 220 -160 220 -130 {lab=Q}
N 220 -160 260 -160 {lab=Q}
N 180 -220 180 -160 {lab=QB}
N 180 -160 180 -100 {lab=QB}
N 160 -160 180 -160 {lab=QB}
N 520 -190 520 -160 {lab=QB}
N 520 -160 520 -130 {lab=QB}
N 520 -160 560 -160 {lab=QB}
N 480 -220 480 -160 {lab=Q}
N 480 -160 480 -100 {lab=Q}
N 460 -160 480 -160 {lab=Q}
C {sky130_fd_pr/pfet_01v8.sym} 200 -220 0 0 {name=MPU1
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=MPD1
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
C {sky130_fd_pr/pfet_01v8.sym} 500 -220 0 0 {name=MPU2
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 500 -100 0 0 {name=MPD2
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
C {lab_pin.sym} 220 -220 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -250 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -100 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 -70 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 -220 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 -250 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 -100 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 -70 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 260 -160 0 1 {name=l17 sig_type=std_logic lab=Q}
C {lab_pin.sym} 160 -160 0 0 {name=l18 sig_type=std_logic lab=QB}
C {lab_pin.sym} 560 -160 0 1 {name=l19 sig_type=std_logic lab=QB}
C {lab_pin.sym} 460 -160 0 0 {name=l20 sig_type=std_logic lab=Q}
C {iopin.sym} -200 -240 0 1 {name=p4 lab=VDD}
C {iopin.sym} -200 -220 0 1 {name=p5 lab=VSS}
C {iopin.sym} -200 -200 0 1 {name=p6 lab=Q}
C {iopin.sym} -200 -180 0 1 {name=p7 lab=QB}