v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Read current of the dual-threshold cell (xdut) and of its standard-Vt-access twin (xtwin), side by side at one operating point.
WL and all bitlines sit at VDD and both cells store 0 on Q by the nodeset, so BL discharges through MAX1 and MPD1.
Each cell has its own bitline sources so that its current is read alone.
A cell whose QB is not more than 0.8 VDD above Q at the operating point prints 0 uA, and gain_pct is then -100.} -640 -300 0 0 0.3 0.3 {}
C {cells/bitcell_dvt/bitcell_dvt.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -80 -50 0 0 {name=l1 sig_type=std_logic lab=bl}
C {lab_pin.sym} 80 -50 0 1 {name=l2 sig_type=std_logic lab=blb}
C {lab_pin.sym} -80 -20 0 0 {name=l3 sig_type=std_logic lab=wl}
C {lab_pin.sym} 0 -90 1 0 {name=l4 sig_type=std_logic lab=vdd}
C {gnd.sym} 0 90 0 0 {name=l5 lab=GND}
C {lab_pin.sym} -80 30 0 0 {name=l6 sig_type=std_logic lab=q}
C {lab_pin.sym} 80 30 0 1 {name=l7 sig_type=std_logic lab=qb}
C {lab_pin.sym} 40 -90 1 0 {name=l8 sig_type=std_logic lab=vdd}
C {gnd.sym} 40 90 0 0 {name=l9 lab=GND}
C {cells/bitcell_svt/bitcell_svt.sym} 300 0 0 0 {name=xtwin}
C {lab_pin.sym} 220 -50 0 0 {name=l20 sig_type=std_logic lab=bl_twin}
C {lab_pin.sym} 380 -50 0 1 {name=l21 sig_type=std_logic lab=blb_twin}
C {lab_pin.sym} 220 -20 0 0 {name=l22 sig_type=std_logic lab=wl}
C {lab_pin.sym} 300 -90 1 0 {name=l23 sig_type=std_logic lab=vdd}
C {gnd.sym} 300 90 0 0 {name=l24 lab=GND}
C {lab_pin.sym} 220 30 0 0 {name=l25 sig_type=std_logic lab=q_twin}
C {lab_pin.sym} 380 30 0 1 {name=l26 sig_type=std_logic lab=qb_twin}
C {lab_pin.sym} 340 -90 1 0 {name=l27 sig_type=std_logic lab=vdd}
C {gnd.sym} 340 90 0 0 {name=l28 lab=GND}
C {vsource.sym} -600 0 0 0 {name=vsupply value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -600 -30 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {gnd.sym} -600 30 0 0 {name=l11 lab=GND}
C {vsource.sym} -500 0 0 0 {name=vbl value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -500 -30 0 0 {name=l12 sig_type=std_logic lab=bl}
C {gnd.sym} -500 30 0 0 {name=l13 lab=GND}
C {vsource.sym} -400 0 0 0 {name=vblb value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -400 -30 0 0 {name=l14 sig_type=std_logic lab=blb}
C {gnd.sym} -400 30 0 0 {name=l15 lab=GND}
C {vsource.sym} -300 0 0 0 {name=vwl value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -300 -30 0 0 {name=l16 sig_type=std_logic lab=wl}
C {gnd.sym} -300 30 0 0 {name=l17 lab=GND}
C {vsource.sym} -500 200 0 0 {name=vbl_twin value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -500 170 0 0 {name=l29 sig_type=std_logic lab=bl_twin}
C {gnd.sym} -500 230 0 0 {name=l30 lab=GND}
C {vsource.sym} -400 200 0 0 {name=vblb_twin value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -400 170 0 0 {name=l31 sig_type=std_logic lab=blb_twin}
C {gnd.sym} -400 230 0 0 {name=l32 lab=GND}
C {code_shown.sym} 200 -220 0 0 {name=state only_toplevel=false value=".nodeset v(q)=0 v(qb)=\{vdd\} v(q_twin)=0 v(qb_twin)=\{vdd\}"}
C {code_shown.sym} 200 -160 0 0 {name=control only_toplevel=false value=".control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let iread = -i(vbl)
let iread_twin = -i(vbl_twin)
wrdata read.txt v(q) v(qb) iread v(q_twin) v(qb_twin) iread_twin v(vdd)
.endc"}
