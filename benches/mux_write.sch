v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Write through the mux. In each case a bitcell with 25 fF on each bitline sits on one mux column, which is selected from the start,
and the cell starts holding the opposite of the value written. Its bitlines start precharged at VDD and the data lines are driven by
ideal sources, the one of the written side at 0 and the other at VDD. The word line rises at 200 ps with a 20 ps edge.
Case zero writes 0 into Q through BL0 and DL (select 0), and case one writes 1 into Q by pulling QB low through BLB3 and DLB (select 3).
A case's write time runs from the word line's 50 % point to the last crossing of Q and QB, and write_ns is the later case.
A case that does not start holding its old value by 0.8 VDD, or has not flipped 2.5 ns after the word line's 50 % point, prints the whole window.} -700 -800 0 0 0.3 0.3 {}
C {vsource.sym} -700 -200 0 0 {name=vsupply value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} -700 -230 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -700 -170 0 0 {name=l2 sig_type=std_logic lab=GND}
C {vsource.sym} -700 0 0 0 {name=vwl value="pwl(0 0 \{wl_start\} 0 \{wl_start + wl_edge\} \{vdd\})" savecurrent=false}
C {lab_pin.sym} -700 -30 0 0 {name=l3 sig_type=std_logic lab=wl}
C {lab_pin.sym} -700 30 0 0 {name=l4 sig_type=std_logic lab=GND}
C {cells/column_mux/column_mux.sym} 0 0 0 0 {name=xmux_zero}
C {lab_pin.sym} -175 -140 1 0 {name=l5 sig_type=std_logic lab=bl_zero}
C {lab_pin.sym} -125 -140 1 0 {name=l6 sig_type=std_logic lab=blb_zero}
C {lab_pin.sym} -75 -140 1 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -25 -140 1 0 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 25 -140 1 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 75 -140 1 0 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 125 -140 1 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 175 -140 1 0 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -220 -90 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -220 -70 0 0 {name=l14 sig_type=std_logic lab=GND}
C {lab_pin.sym} -220 -50 0 0 {name=l15 sig_type=std_logic lab=GND}
C {lab_pin.sym} -220 -30 0 0 {name=l16 sig_type=std_logic lab=GND}
C {lab_pin.sym} -220 10 0 0 {name=l17 sig_type=std_logic lab=GND}
C {lab_pin.sym} -220 30 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -220 50 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -220 70 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -40 140 3 0 {name=l21 sig_type=std_logic lab=dl_zero}
C {lab_pin.sym} 40 140 3 0 {name=l22 sig_type=std_logic lab=dlb_zero}
C {lab_pin.sym} 220 -40 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 40 0 1 {name=l24 sig_type=std_logic lab=GND}
C {cells/bitcell_dvt/bitcell_dvt.sym} 0 -400 0 0 {name=xcell_zero}
C {lab_pin.sym} -80 -450 0 0 {name=l25 sig_type=std_logic lab=bl_zero}
C {lab_pin.sym} 80 -450 0 1 {name=l26 sig_type=std_logic lab=blb_zero}
C {lab_pin.sym} -80 -420 0 0 {name=l27 sig_type=std_logic lab=wl}
C {lab_pin.sym} 0 -490 1 0 {name=l28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 -310 3 0 {name=l29 sig_type=std_logic lab=GND}
C {lab_pin.sym} -80 -370 0 0 {name=l30 sig_type=std_logic lab=q_zero}
C {lab_pin.sym} 80 -370 0 1 {name=l31 sig_type=std_logic lab=qb_zero}
C {lab_pin.sym} 40 -490 1 0 {name=l32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 40 -310 3 0 {name=l33 sig_type=std_logic lab=GND}
C {capa.sym} -300 -300 0 0 {name=cbl_zero m=1 value=\{load\} footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -300 -330 0 0 {name=l34 sig_type=std_logic lab=bl_zero}
C {lab_pin.sym} -300 -270 0 0 {name=l35 sig_type=std_logic lab=GND}
C {capa.sym} 300 -300 0 0 {name=cblb_zero m=1 value=\{load\} footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 300 -330 0 0 {name=l36 sig_type=std_logic lab=blb_zero}
C {lab_pin.sym} 300 -270 0 0 {name=l37 sig_type=std_logic lab=GND}
C {vsource.sym} -160 300 0 0 {name=vlow_zero value="0" savecurrent=false}
C {lab_pin.sym} -160 270 0 0 {name=l38 sig_type=std_logic lab=dl_zero}
C {lab_pin.sym} -160 330 0 0 {name=l39 sig_type=std_logic lab=GND}
C {vsource.sym} 160 300 0 0 {name=vhigh_zero value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} 160 270 0 0 {name=l40 sig_type=std_logic lab=dlb_zero}
C {lab_pin.sym} 160 330 0 0 {name=l41 sig_type=std_logic lab=GND}
C {cells/column_mux/column_mux.sym} 1100 0 0 0 {name=xmux_one}
C {lab_pin.sym} 925 -140 1 0 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 975 -140 1 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1025 -140 1 0 {name=l44 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1075 -140 1 0 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1125 -140 1 0 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1175 -140 1 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1225 -140 1 0 {name=l48 sig_type=std_logic lab=bl_one}
C {lab_pin.sym} 1275 -140 1 0 {name=l49 sig_type=std_logic lab=blb_one}
C {lab_pin.sym} 880 -90 0 0 {name=l50 sig_type=std_logic lab=GND}
C {lab_pin.sym} 880 -70 0 0 {name=l51 sig_type=std_logic lab=GND}
C {lab_pin.sym} 880 -50 0 0 {name=l52 sig_type=std_logic lab=GND}
C {lab_pin.sym} 880 -30 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 10 0 0 {name=l54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 30 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 50 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 70 0 0 {name=l57 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1060 140 3 0 {name=l58 sig_type=std_logic lab=dl_one}
C {lab_pin.sym} 1140 140 3 0 {name=l59 sig_type=std_logic lab=dlb_one}
C {lab_pin.sym} 1320 -40 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 40 0 1 {name=l61 sig_type=std_logic lab=GND}
C {cells/bitcell_dvt/bitcell_dvt.sym} 1100 -400 0 0 {name=xcell_one}
C {lab_pin.sym} 1020 -450 0 0 {name=l62 sig_type=std_logic lab=bl_one}
C {lab_pin.sym} 1180 -450 0 1 {name=l63 sig_type=std_logic lab=blb_one}
C {lab_pin.sym} 1020 -420 0 0 {name=l64 sig_type=std_logic lab=wl}
C {lab_pin.sym} 1100 -490 1 0 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 -310 3 0 {name=l66 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1020 -370 0 0 {name=l67 sig_type=std_logic lab=q_one}
C {lab_pin.sym} 1180 -370 0 1 {name=l68 sig_type=std_logic lab=qb_one}
C {lab_pin.sym} 1140 -490 1 0 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1140 -310 3 0 {name=l70 sig_type=std_logic lab=GND}
C {capa.sym} 800 -300 0 0 {name=cbl_one m=1 value=\{load\} footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 800 -330 0 0 {name=l71 sig_type=std_logic lab=bl_one}
C {lab_pin.sym} 800 -270 0 0 {name=l72 sig_type=std_logic lab=GND}
C {capa.sym} 1400 -300 0 0 {name=cblb_one m=1 value=\{load\} footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1400 -330 0 0 {name=l73 sig_type=std_logic lab=blb_one}
C {lab_pin.sym} 1400 -270 0 0 {name=l74 sig_type=std_logic lab=GND}
C {vsource.sym} 940 300 0 0 {name=vlow_one value="0" savecurrent=false}
C {lab_pin.sym} 940 270 0 0 {name=l75 sig_type=std_logic lab=dlb_one}
C {lab_pin.sym} 940 330 0 0 {name=l76 sig_type=std_logic lab=GND}
C {vsource.sym} 1260 300 0 0 {name=vhigh_one value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} 1260 270 0 0 {name=l77 sig_type=std_logic lab=dl_one}
C {lab_pin.sym} 1260 330 0 0 {name=l78 sig_type=std_logic lab=GND}
C {code_shown.sym} -700 440 0 0 {name=setup only_toplevel=false value=".param wl_start=200p wl_edge=20p window=2.5n load=25f
.ic v(bl_zero)=\{vdd\} v(blb_zero)=\{vdd\} v(q_zero)=\{vdd\} v(qb_zero)=0
.ic v(bl_one)=\{vdd\} v(blb_one)=\{vdd\} v(q_one)=0 v(qb_one)=\{vdd\}
.csparam supply=\{vdd\}
.csparam window=\{window\}
.csparam stop_time=\{wl_start + wl_edge / 2 + window\}"}
C {code_shown.sym} -700 600 0 0 {name=step only_toplevel=false value="tcleval(.csparam max_step=[dict get \{ci 5p full 1p\} $bench_form]
.csparam read_w=$mux(read_w)
.csparam read_l=$mux(read_l)
.csparam write_w=$mux(write_w)
.csparam write_l=$mux(write_l))"}
C {code_shown.sym} 0 440 0 0 {name=control only_toplevel=false value=".control
set num_threads=1
save v(wl) v(q_zero) v(qb_zero) v(q_one) v(qb_one) v(bl_zero) v(blb_one)
tran 1p $&stop_time 0 $&max_step

* word line's 50 % point
let half = supply / 2
let window_ns = window * 1e9
let wl_time = -1
meas tran wl_time when v(wl)=$&half rise=1

* old value less new, which must fall through 0
let held_zero = 0
let held_zero = v(q_zero) - v(qb_zero)
let held_one = 0
let held_one = v(qb_one) - v(q_one)

* each case
foreach case zero one
  let held = held_\{$case\}
  let write_time = window_ns
  let start = 0
  if wl_time > 0
    meas tran start find held at=$&wl_time
  end
  let last = length(held) - 1
  if start < 0.8 * supply
    echo mux_write: case $case does not start holding its old value
  else
    if held[last] >= 0
      echo mux_write: case $case has not flipped in the window
    else
      let flipped = wl_time + window
      meas tran flipped when held=0 fall=last
      let write_time = (flipped - wl_time) * 1e9
    end
  end
  let write_\{$case\}_ns = write_time
  echo write_\{$case\}_ns = $&write_time
end

* later case
if write_zero_ns > write_one_ns
  echo write_ns = $&write_zero_ns
else
  echo write_ns = $&write_one_ns
end

* sizes
echo hand_read_w_um = $&read_w
echo hand_write_w_um = $&write_w
echo hand_read_l_um = $&read_l
echo hand_write_l_um = $&write_l
.endc"}
