v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Mirror ratio of demo_mirror: the reference is fed 10 uA and the output is held at half the supply.} -640 -260 0 0 0.3 0.3 {}
C {cells/demo_mirror/demo_mirror.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -80 -30 0 0 {name=l1 sig_type=std_logic lab=ref}
C {lab_pin.sym} 80 -30 0 1 {name=l2 sig_type=std_logic lab=out}
C {gnd.sym} 0 90 0 0 {name=l3 lab=GND}
C {vsource.sym} -600 0 0 0 {name=vsupply value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -600 -30 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {gnd.sym} -600 30 0 0 {name=l5 lab=GND}
C {isource.sym} -400 0 0 0 {name=iref value=\{iref_value\}}
C {lab_pin.sym} -400 -30 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -400 30 0 0 {name=l7 sig_type=std_logic lab=ref}
C {vsource.sym} -200 0 0 0 {name=vout value=\{vdd/2\} savecurrent=false}
C {lab_pin.sym} -200 -30 0 0 {name=l8 sig_type=std_logic lab=out}
C {gnd.sym} -200 30 0 0 {name=l9 lab=GND}
C {code_shown.sym} 200 -200 0 0 {name=control only_toplevel=false value=".param iref_value=10u
.csparam iref=\{iref_value\}
.control
set num_threads=1
op
let iout_ua = -i(vout) * 1e6
let ratio = -i(vout) / iref
print ratio
print iout_ua
.endc"}
