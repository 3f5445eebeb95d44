v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {N-curve of one cell, WL and both bitlines at VDD. A source on Q is swept from one step below 0 to one step above VDD and QB is left free.
This is the one bench with a source on a storage node, because the N-curve is the current that source has to give.
iq is the current from the source into Q. Its crossings are A (Q = 0 stable), B (metastable) and C (Q = 1 stable), and we take the
usual definitions (Grossar et al., Read stability and write-ability analysis of SRAM cells for nanometer technologies, 2006):
SVNM = V(B) - V(A), SINM the peak of iq between A and B, WTV = V(C) - V(B), WTI the most negative iq between B and C, given as a positive current.
Where tiny lobes put more than one crossing near the centre, B is the first of them for SVNM and SINM and the last for WTV and WTI.} -640 -360 0 0 0.3 0.3 {}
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
C {vsource.sym} -600 200 0 0 {name=vq value=0 savecurrent=false}
C {lab_pin.sym} -600 170 0 0 {name=l18 sig_type=std_logic lab=q}
C {gnd.sym} -600 230 0 0 {name=l19 lab=GND}
C {code_shown.sym} 200 -220 0 0 {name=step only_toplevel=false value="tcleval(.param sweep_step=[dict get \{ci 5m full 1m\} $bench_form])"}
C {code_shown.sym} 200 -140 0 0 {name=control only_toplevel=false value=".csparam supply=\{vdd\}
.csparam step=\{sweep_step\}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let start = -step
let stop = supply + step
dc vq $&start $&stop $&step
let iq = -i(vq)
wrdata ncurve.txt v(q) iq v(vdd)
.endc"}
