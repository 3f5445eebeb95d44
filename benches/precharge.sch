v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Precharge from a full split: xdut starts with BL at 0 and BLB at VDD, xswap the other way round, 25 fF on each bitline.
PREB falls 100 ps after the start with a 20 ps edge. A sense settles at the last time that both of its bitlines come within 50 mV of VDD
and within 10 mV of each other, counted from the 50 % point of PREB, and precharge_ns is the later sense. A sense that does not start
at least 0.9 VDD apart, or has not settled by the end of the run, prints the whole 5 ns window, which fails the row.} -640 -360 0 0 0.3 0.3 {}
T {MMID and MLIN are lone pair devices, gate at 0 and source at VDD, for the hand figure: the current with VDD/2 across and the
resistance with 10 mV across (cells/precharge/hand_figure.tcl).} 440 -200 0 0 0.2 0.2 {}
C {cells/precharge/precharge.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -80 -30 0 0 {name=l1 sig_type=std_logic lab=bl}
C {lab_pin.sym} 80 -30 0 1 {name=l2 sig_type=std_logic lab=blb}
C {lab_pin.sym} -80 20 0 0 {name=l3 sig_type=std_logic lab=preb}
C {lab_pin.sym} 0 -70 1 0 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 40 -70 1 0 {name=l5 sig_type=std_logic lab=vdd}
C {cells/precharge/precharge.sym} 300 0 0 0 {name=xswap}
C {lab_pin.sym} 220 -30 0 0 {name=l6 sig_type=std_logic lab=bl_swap}
C {lab_pin.sym} 380 -30 0 1 {name=l7 sig_type=std_logic lab=blb_swap}
C {lab_pin.sym} 220 20 0 0 {name=l8 sig_type=std_logic lab=preb}
C {lab_pin.sym} 300 -70 1 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 -70 1 0 {name=l10 sig_type=std_logic lab=vdd}
C {gnd.sym} 0 70 0 0 {name=l35 lab=GND}
C {gnd.sym} 300 70 0 0 {name=l36 lab=GND}
C {capa.sym} -120 120 0 0 {name=cbl m=1 value=\{load\} footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -120 90 0 0 {name=l11 sig_type=std_logic lab=bl}
C {gnd.sym} -120 150 0 0 {name=l12 lab=GND}
C {capa.sym} 120 120 0 0 {name=cblb m=1 value=\{load\} footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 120 90 0 0 {name=l13 sig_type=std_logic lab=blb}
C {gnd.sym} 120 150 0 0 {name=l14 lab=GND}
C {capa.sym} 180 120 0 0 {name=cbl_swap m=1 value=\{load\} footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 180 90 0 0 {name=l15 sig_type=std_logic lab=bl_swap}
C {gnd.sym} 180 150 0 0 {name=l16 lab=GND}
C {capa.sym} 420 120 0 0 {name=cblb_swap m=1 value=\{load\} footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 420 90 0 0 {name=l17 sig_type=std_logic lab=blb_swap}
C {gnd.sym} 420 150 0 0 {name=l18 lab=GND}
C {vsource.sym} -600 0 0 0 {name=vsupply value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -600 -30 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {gnd.sym} -600 30 0 0 {name=l20 lab=GND}
C {vsource.sym} -480 0 0 0 {name=vpreb value="pwl(0 \{vdd\} \{preb_start\} \{vdd\} \{preb_start + preb_edge\} 0)" savecurrent=false}
C {lab_pin.sym} -480 -30 0 0 {name=l21 sig_type=std_logic lab=preb}
C {gnd.sym} -480 30 0 0 {name=l22 lab=GND}
C {sky130_fd_pr/pfet_01v8.sym} 480 0 0 0 {name=MMID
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
C {lab_pin.sym} 500 -30 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 0 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 30 0 1 {name=l25 sig_type=std_logic lab=mid_drain}
C {gnd.sym} 460 0 0 0 {name=l26 lab=GND}
C {vsource.sym} 500 90 0 0 {name=vmid value="\{vdd / 2\}" savecurrent=false}
C {lab_pin.sym} 500 60 0 1 {name=l27 sig_type=std_logic lab=mid_drain}
C {gnd.sym} 500 120 0 0 {name=l28 lab=GND}
C {sky130_fd_pr/pfet_01v8.sym} 680 0 0 0 {name=MLIN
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
C {lab_pin.sym} 700 -30 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 0 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 30 0 1 {name=l31 sig_type=std_logic lab=lin_drain}
C {gnd.sym} 660 0 0 0 {name=l32 lab=GND}
C {vsource.sym} 700 90 0 0 {name=vlin value="\{vdd - lin_drop\}" savecurrent=false}
C {lab_pin.sym} 700 60 0 1 {name=l33 sig_type=std_logic lab=lin_drain}
C {gnd.sym} 700 120 0 0 {name=l34 lab=GND}
C {code_shown.sym} -640 220 0 0 {name=setup only_toplevel=false value=".param preb_start=100p preb_edge=20p window=5n load=25f lin_drop=10m
.ic v(bl)=0 v(blb)=\{vdd\} v(bl_swap)=\{vdd\} v(blb_swap)=0
.csparam supply=\{vdd\}
.csparam load=\{load\}
.csparam lin_drop=\{lin_drop\}
.csparam stop_time=\{preb_start + preb_edge / 2 + window\}
.csparam settle_band=50m
.csparam gap_band=10m"}
C {code_shown.sym} -640 400 0 0 {name=step only_toplevel=false value="tcleval(.csparam max_step=[dict get \{ci 5p full 1p\} $bench_form]
.csparam pair_w=$precharge(pair_w)
.csparam equalizer_w=$precharge(equalizer_w))"}
C {code_shown.sym} 0 220 0 0 {name=control only_toplevel=false value=".control
set num_threads=1
save v(preb) v(bl) v(blb) v(bl_swap) v(blb_swap) i(vmid) i(vlin)
tran 1p $&stop_time 0 $&max_step

* PREB's 50 % point
let half = supply / 2
meas tran preb_time when v(preb)=$&half fall=1
let window_ns = (stop_time - preb_time) * 1e9

* Each sense: miss is below 0 only while both lines are within 50 mV of VDD and within 10 mV of each other.
* ngspice has no elementwise maximum, so max(a, b) is written as (a + b + |a - b|) / 2.
let low_bl_low = v(bl)
let high_bl_low = v(blb)
let low_blb_low = v(blb_swap)
let high_blb_low = v(bl_swap)
foreach sense bl_low blb_low
  let low = low_\{$sense\}
  let high = high_\{$sense\}
  let split = high - low
  meas tran split_start find split at=$&preb_time
  let below = (supply - (low + high - abs(high - low)) / 2) / settle_band
  let above = ((low + high + abs(high - low)) / 2 - supply) / settle_band
  let spread = abs(high - low) / gap_band
  let off = (below + above + abs(below - above)) / 2
  let miss = (off + spread + abs(off - spread)) / 2 - 1
  let last = length(miss) - 1
  if split_start < 0.9 * supply
    echo precharge: $sense starts only $&split_start V apart
    let settle_ns = window_ns
  else
    if miss[last] >= 0
      echo precharge: $sense has not settled in the window
      let settle_ns = window_ns
    else
      meas tran settled when miss=0 fall=last
      let settle_ns = (settled - preb_time) * 1e9
    end
  end
  let \{$sense\}_ns = settle_ns
  echo precharge_\{$sense\}_ns = $&settle_ns
end

* later sense
if bl_low_ns > blb_low_ns
  echo precharge_ns = $&bl_low_ns
else
  echo precharge_ns = $&blb_low_ns
end

* hand-figure devices
let current_ua = abs(i(vmid)[0]) * 1e6
let ron_kohm = lin_drop / abs(i(vlin)[0]) * 1e-3
let load_ff = load * 1e15
let band_mv = settle_band * 1e3
echo hand_current_ua = $&current_ua
echo hand_ron_kohm = $&ron_kohm
echo hand_supply_v = $&supply
echo hand_load_ff = $&load_ff
echo hand_band_mv = $&band_mv
echo hand_pair_w_um = $&pair_w
echo hand_equalizer_w_um = $&equalizer_w
.endc"}
