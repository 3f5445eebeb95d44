v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Standby leakage of one cell with WL low and both bitlines at VDD. Each stored state is set by .nodeset alone, so nothing drives Q or QB while the currents are read. A state whose stored 1 does not sit at least 0.8 VDD above its stored 0 (Q above QB for Q = 1, QB above Q for Q = 0) prints 1e9 nA, which fails the max row. Both states landing in one state is caught that way too.} -640 -260 0 0 0.3 0.3 {}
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
C {vsource.sym} -300 0 0 0 {name=vwl value=0 savecurrent=false}
C {lab_pin.sym} -300 -30 0 0 {name=l16 sig_type=std_logic lab=wl}
C {gnd.sym} -300 30 0 0 {name=l17 lab=GND}
C {code_shown.sym} 200 -200 0 0 {name=state only_toplevel=false value=".param stored_q=1
.nodeset v(q)=\{stored_q * vdd\} v(qb)=\{(1 - stored_q) * vdd\}"}
C {code_shown.sym} 200 -120 0 0 {name=control only_toplevel=false value=".csparam supply=\{vdd\}
.control
set num_threads=1

* Q = 1 stored
op
let split = v(q) - v(qb)
if split > 0.8 * supply
  let leak = -1e9 * (i(vsupply) + i(vbl) + i(vblb))
else
  echo leakage: Q and QB are $&split V apart with Q = 1 stored
  let leak = 1e9
end
set leak_q1 = $&leak
echo ileak_q1_na = $leak_q1

* Q = 0 stored
alterparam stored_q=0
reset
op
let split = v(qb) - v(q)
if split > 0.8 * supply
  let leak = -1e9 * (i(vsupply) + i(vbl) + i(vblb))
else
  echo leakage: Q and QB are $&split V apart with Q = 0 stored
  let leak = 1e9
end
set leak_q0 = $&leak
echo ileak_q0_na = $leak_q0

* worse state
if $leak_q1 > $leak_q0
  echo ileak_na = $leak_q1
else
  echo ileak_na = $leak_q0
end
.endc"}
