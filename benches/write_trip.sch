v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Write trip of one cell with WL at VDD. The state is set by the nodeset, which follows the parameter stored (1: Q high, 0: QB high).
With Q high, BL is swept down from VDD and BLB stays at VDD. Then stored is altered to 0, the circuit is reset, and BLB is swept down.
Each sweep is a DC sweep, which holds the stored branch from one point to the next until that branch ends, so the flip is the fold of the stored state.
Sweeping BL with Q low would only reinforce the state, which is why each side is written from its own stored 1.
cells/bitcell_dvt/cell_figures.tcl takes the flip where Q and QB cross and prints trip_mv as the lower side. A sweep that never flips gives 0 mV,
and a first point where the stored node is not more than 0.8 VDD above the other gives -1 mV.} -640 -340 0 0 0.3 0.3 {}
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
C {code_shown.sym} 200 -220 0 0 {name=step only_toplevel=false value="tcleval(.param sweep_step=[dict get \{ci 5m full 1m\} $bench_form])"}
C {code_shown.sym} 200 -160 0 0 {name=state only_toplevel=false value=".param stored=1
.nodeset v(q)=\{vdd*stored\} v(qb)=\{vdd*(1-stored)\}"}
C {code_shown.sym} 200 -80 0 0 {name=control only_toplevel=false value=".csparam supply=\{vdd\}
.csparam step=\{sweep_step\}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let down = -step

* Q high, BL down
dc vbl $&supply 0 $&down
wrdata write_a.txt v(bl) v(q) v(qb) v(vdd)

* QB high, BLB down
alterparam stored=0
reset
dc vblb $&supply 0 $&down
wrdata write_b.txt v(blb) v(q) v(qb) v(vdd)
.endc"}
