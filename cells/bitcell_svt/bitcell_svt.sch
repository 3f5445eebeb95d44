v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Standard-Vt twin of the dual-threshold 6T bitcell, for measuring the low-Vt access gain. Sizes are read from params.tcl when the netlist is written.
The bodies are ports of their own (VPB, VNB), because the cell has no taps and the strap ties the wells.} -200 -380 0 0 0.3 0.3 {}
T {nrd and nrs are set to the model's own default of 0.14/W, which an extracted device without them also gets.
The kit symbol's 0.29/W would put 12 mV less read SNM on the schematic than on the layout (0.42 um pull-down, sf, 125 C, 1.95 V).} -200 -350 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/nfet_01v8.sym} 0 -160 0 0 {name=MAX1
W="tcleval($param(ax_w))"
L="tcleval($param(ax_l))"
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
C {sky130_fd_pr/pfet_01v8.sym} 200 -220 0 0 {name=MPU1
W="tcleval($param(pu_w))"
L="tcleval($param(pu_l))"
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
W="tcleval($param(pd_w))"
L="tcleval($param(pd_l))"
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
W="tcleval($param(pu_w))"
L="tcleval($param(pu_l))"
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
W="tcleval($param(pd_w))"
L="tcleval($param(pd_l))"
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
C {sky130_fd_pr/nfet_01v8.sym} 700 -160 0 0 {name=MAX2
W="tcleval($param(ax_w))"
L="tcleval($param(ax_l))"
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
C {lab_pin.sym} 20 -160 0 1 {name=l1 sig_type=std_logic lab=VNB}
C {lab_pin.sym} 20 -190 0 1 {name=l2 sig_type=std_logic lab=BL}
C {lab_pin.sym} 20 -130 0 1 {name=l3 sig_type=std_logic lab=Q}
C {lab_pin.sym} -20 -160 0 0 {name=l4 sig_type=std_logic lab=WL}
C {lab_pin.sym} 220 -220 0 1 {name=l5 sig_type=std_logic lab=VPB}
C {lab_pin.sym} 220 -250 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -100 0 1 {name=l7 sig_type=std_logic lab=VNB}
C {lab_pin.sym} 220 -70 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 -220 0 1 {name=l9 sig_type=std_logic lab=VPB}
C {lab_pin.sym} 520 -250 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 -100 0 1 {name=l11 sig_type=std_logic lab=VNB}
C {lab_pin.sym} 520 -70 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 -160 0 1 {name=l13 sig_type=std_logic lab=VNB}
C {lab_pin.sym} 720 -190 0 1 {name=l14 sig_type=std_logic lab=BLB}
C {lab_pin.sym} 720 -130 0 1 {name=l15 sig_type=std_logic lab=QB}
C {lab_pin.sym} 680 -160 0 0 {name=l16 sig_type=std_logic lab=WL}
C {lab_pin.sym} 260 -160 0 1 {name=l17 sig_type=std_logic lab=Q}
C {lab_pin.sym} 160 -160 0 0 {name=l18 sig_type=std_logic lab=QB}
C {lab_pin.sym} 560 -160 0 1 {name=l19 sig_type=std_logic lab=QB}
C {lab_pin.sym} 460 -160 0 0 {name=l20 sig_type=std_logic lab=Q}
C {iopin.sym} -200 -300 0 1 {name=p1 lab=BL}
C {iopin.sym} -200 -280 0 1 {name=p2 lab=BLB}
C {ipin.sym} -200 -260 0 0 {name=p3 lab=WL}
C {iopin.sym} -200 -240 0 1 {name=p4 lab=VDD}
C {iopin.sym} -200 -220 0 1 {name=p5 lab=VSS}
C {iopin.sym} -200 -200 0 1 {name=p6 lab=Q}
C {iopin.sym} -200 -180 0 1 {name=p7 lab=QB}
C {iopin.sym} -200 -160 0 1 {name=p8 lab=VPB}
C {iopin.sym} -200 -140 0 1 {name=p9 lab=VNB}
