v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Demonstration of the current_mirror primitive: 2 reference and 8 output fingers of W/L = 1/0.5, so 1:4.
The end fingers are dummies with gate, drain and source on VSS.} -200 -380 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -160 0 0 {name=MREF
W=1
L=0.5
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -190 0 1 {name=l_ref_d sig_type=std_logic lab=REF}
C {lab_pin.sym} -20 -160 0 0 {name=l_ref_g sig_type=std_logic lab=REF}
C {lab_pin.sym} 20 -130 0 1 {name=l_ref_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -160 0 1 {name=l_ref_b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -160 0 0 {name=MOUT
W=1
L=0.5
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 -190 0 1 {name=l_out_d sig_type=std_logic lab=OUT}
C {lab_pin.sym} 180 -160 0 0 {name=l_out_g sig_type=std_logic lab=REF}
C {lab_pin.sym} 220 -130 0 1 {name=l_out_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 -160 0 1 {name=l_out_b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -160 0 0 {name=MDUMMY
W=1
L=0.5
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 -190 0 1 {name=l_dummy_d sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 -160 0 0 {name=l_dummy_g sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -130 0 1 {name=l_dummy_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -160 0 1 {name=l_dummy_b sig_type=std_logic lab=VSS}
C {iopin.sym} -200 -300 0 1 {name=p1 lab=REF}
C {iopin.sym} -200 -280 0 1 {name=p2 lab=OUT}
C {iopin.sym} -200 -260 0 1 {name=p3 lab=VSS}
