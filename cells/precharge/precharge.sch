v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Precharge and equalizer of one bitline pair, PREB active low. Sizes are read from params.tcl when the netlist is written.
The bodies are a port of their own (VPB), because the cell has no taps and the row's straps tie the well.
VSS is only the row's ground rail, which no device of the cell uses.} -200 -380 0 0 0.3 0.3 {}
T {Drain and source areas are those that Magic extracts from the drawn cell: 0.285 um of diffusion at each contact and 0.62 um of VDD diffusion shared by the pair.
nrd and nrs are the model's own default of 0.14/W, as in bitcell_dvt.} -200 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -160 0 0 {name=MPRE1
W="tcleval($precharge(pair_w))"
L="tcleval($precharge(pair_l))"
nf=1
mult=1
ad="'W * 0.285'"
pd="'2 * (W + 0.285)'"
as="'W * 0.31'"
ps="'W + 0.62'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 200 -160 0 0 {name=MPRE2
W="tcleval($precharge(pair_w))"
L="tcleval($precharge(pair_l))"
nf=1
mult=1
ad="'W * 0.285'"
pd="'2 * (W + 0.285)'"
as="'W * 0.31'"
ps="'W + 0.62'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 400 -160 0 0 {name=MEQ
W="tcleval($precharge(equalizer_w))"
L="tcleval($precharge(equalizer_l))"
nf=1
mult=1
ad="'W * 0.285'"
pd="'2 * (W + 0.285)'"
as="'W * 0.285'"
ps="'2 * (W + 0.285)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -190 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -160 0 1 {name=l2 sig_type=std_logic lab=VPB}
C {lab_pin.sym} 20 -130 0 1 {name=l3 sig_type=std_logic lab=BL}
C {lab_pin.sym} -20 -160 0 0 {name=l4 sig_type=std_logic lab=PREB}
C {lab_pin.sym} 220 -190 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -160 0 1 {name=l6 sig_type=std_logic lab=VPB}
C {lab_pin.sym} 220 -130 0 1 {name=l7 sig_type=std_logic lab=BLB}
C {lab_pin.sym} 180 -160 0 0 {name=l8 sig_type=std_logic lab=PREB}
C {lab_pin.sym} 420 -190 0 1 {name=l9 sig_type=std_logic lab=BL}
C {lab_pin.sym} 420 -160 0 1 {name=l10 sig_type=std_logic lab=VPB}
C {lab_pin.sym} 420 -130 0 1 {name=l11 sig_type=std_logic lab=BLB}
C {lab_pin.sym} 380 -160 0 0 {name=l12 sig_type=std_logic lab=PREB}
C {iopin.sym} -200 -260 0 1 {name=p1 lab=BL}
C {iopin.sym} -200 -240 0 1 {name=p2 lab=BLB}
C {ipin.sym} -200 -220 0 0 {name=p3 lab=PREB}
C {iopin.sym} -200 -200 0 1 {name=p4 lab=VDD}
C {iopin.sym} -200 -180 0 1 {name=p5 lab=VSS}
C {iopin.sym} -200 -160 0 1 {name=p6 lab=VPB}
