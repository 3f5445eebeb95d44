v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Read droop through the mux. Each case draws the bitcell's read stack (access nfet_01v8_lvt and pull-down nfet_01v8 at the drawn sizes)
on a 25 fF bitline, which reaches its data line through one selected mux column. The data line is held at VDD by a source and every other
bitline is tied to VDD. The word line drives both gates and rises at 100 ps with a 20 ps edge, then stays high for 2 ns.
droop_mv is the largest fall of a pulled bitline below VDD from the start of the word-line edge to the end of the run, the larger of
BL0 through select 0 and BLB3 through select 3. cell_ua is the larger data-line source current at the end of the run.} -1000 -760 0 0 0.3 0.3 {}
C {vsource.sym} -1000 -200 0 0 {name=vsupply value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} -1000 -230 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1000 -170 0 0 {name=l2 sig_type=std_logic lab=GND}
C {vsource.sym} -1000 0 0 0 {name=vwl value="pwl(0 0 \{wl_start\} 0 \{wl_start + wl_edge\} \{vdd\})" savecurrent=false}
C {lab_pin.sym} -1000 -30 0 0 {name=l3 sig_type=std_logic lab=wl}
C {lab_pin.sym} -1000 30 0 0 {name=l4 sig_type=std_logic lab=GND}
C {cells/column_mux/column_mux.sym} 0 0 0 0 {name=xmux_bl0}
C {lab_pin.sym} -175 -140 1 0 {name=l5 sig_type=std_logic lab=bl0}
C {lab_pin.sym} -125 -140 1 0 {name=l6 sig_type=std_logic lab=vdd}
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
C {lab_pin.sym} -40 140 3 0 {name=l21 sig_type=std_logic lab=data_bl0}
C {lab_pin.sym} 40 140 3 0 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -40 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 40 0 1 {name=l24 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -560 -300 0 0 {name=MAX_BL0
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} -540 -330 0 1 {name=l25 sig_type=std_logic lab=bl0}
C {lab_pin.sym} -580 -300 0 0 {name=l26 sig_type=std_logic lab=wl}
C {lab_pin.sym} -540 -270 0 1 {name=l27 sig_type=std_logic lab=q_bl0}
C {lab_pin.sym} -540 -300 0 1 {name=l28 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} -560 -160 0 0 {name=MPD_BL0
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
C {lab_pin.sym} -540 -190 0 1 {name=l29 sig_type=std_logic lab=q_bl0}
C {lab_pin.sym} -580 -160 0 0 {name=l30 sig_type=std_logic lab=wl}
C {lab_pin.sym} -540 -130 0 1 {name=l31 sig_type=std_logic lab=GND}
C {lab_pin.sym} -540 -160 0 1 {name=l32 sig_type=std_logic lab=GND}
C {capa.sym} -680 -300 0 0 {name=cbl0 m=1 value=\{load\} footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -680 -330 0 0 {name=l33 sig_type=std_logic lab=bl0}
C {lab_pin.sym} -680 -270 0 0 {name=l34 sig_type=std_logic lab=GND}
C {vsource.sym} -160 300 0 0 {name=vdata_bl0 value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} -160 270 0 0 {name=l35 sig_type=std_logic lab=data_bl0}
C {lab_pin.sym} -160 330 0 0 {name=l36 sig_type=std_logic lab=GND}
C {cells/column_mux/column_mux.sym} 1100 0 0 0 {name=xmux_blb3}
C {lab_pin.sym} 925 -140 1 0 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 975 -140 1 0 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1025 -140 1 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1075 -140 1 0 {name=l40 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1125 -140 1 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1175 -140 1 0 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1225 -140 1 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1275 -140 1 0 {name=l44 sig_type=std_logic lab=blb3}
C {lab_pin.sym} 880 -90 0 0 {name=l45 sig_type=std_logic lab=GND}
C {lab_pin.sym} 880 -70 0 0 {name=l46 sig_type=std_logic lab=GND}
C {lab_pin.sym} 880 -50 0 0 {name=l47 sig_type=std_logic lab=GND}
C {lab_pin.sym} 880 -30 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 10 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 30 0 0 {name=l50 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 50 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 70 0 0 {name=l52 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1060 140 3 0 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1140 140 3 0 {name=l54 sig_type=std_logic lab=data_blb3}
C {lab_pin.sym} 1320 -40 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 40 0 1 {name=l56 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 540 -300 0 0 {name=MAX_BLB3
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 560 -330 0 1 {name=l57 sig_type=std_logic lab=blb3}
C {lab_pin.sym} 520 -300 0 0 {name=l58 sig_type=std_logic lab=wl}
C {lab_pin.sym} 560 -270 0 1 {name=l59 sig_type=std_logic lab=q_blb3}
C {lab_pin.sym} 560 -300 0 1 {name=l60 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} 540 -160 0 0 {name=MPD_BLB3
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
C {lab_pin.sym} 560 -190 0 1 {name=l61 sig_type=std_logic lab=q_blb3}
C {lab_pin.sym} 520 -160 0 0 {name=l62 sig_type=std_logic lab=wl}
C {lab_pin.sym} 560 -130 0 1 {name=l63 sig_type=std_logic lab=GND}
C {lab_pin.sym} 560 -160 0 1 {name=l64 sig_type=std_logic lab=GND}
C {capa.sym} 420 -300 0 0 {name=cblb3 m=1 value=\{load\} footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 420 -330 0 0 {name=l65 sig_type=std_logic lab=blb3}
C {lab_pin.sym} 420 -270 0 0 {name=l66 sig_type=std_logic lab=GND}
C {vsource.sym} 940 300 0 0 {name=vdata_blb3 value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} 940 270 0 0 {name=l67 sig_type=std_logic lab=data_blb3}
C {lab_pin.sym} 940 330 0 0 {name=l68 sig_type=std_logic lab=GND}
C {code_shown.sym} -700 440 0 0 {name=setup only_toplevel=false value=".param wl_start=100p wl_edge=20p wl_high=2n load=25f
.csparam supply=\{vdd\}
.csparam wl_start=\{wl_start\}
.csparam stop_time=\{wl_start + wl_edge + wl_high\}"}
C {code_shown.sym} -700 560 0 0 {name=step only_toplevel=false value="tcleval(.csparam max_step=[dict get \{ci 5p full 1p\} $bench_form]
.csparam read_w=$mux(read_w)
.csparam read_l=$mux(read_l)
.csparam write_w=$mux(write_w)
.csparam write_l=$mux(write_l)
.csparam access_w=$param(ax_w)
.csparam pulldown_w=$param(pd_w))"}
C {code_shown.sym} 0 440 0 0 {name=control only_toplevel=false value=".control
set num_threads=1
save v(wl) v(bl0) v(blb3) i(vdata_bl0) i(vdata_blb3)
tran 1p $&stop_time 0 $&max_step

* each pulled bitline
* A failed measure leaves lowest at 0, which reads as a droop of the whole supply.
foreach line bl0 blb3
  let lowest = 0
  meas tran lowest min v(\{$line\}) from=$&wl_start to=$&stop_time
  let current = 0
  let current = i(vdata_\{$line\})
  let droop = (supply - lowest) * 1e3
  let cell = abs(current[length(current) - 1]) * 1e6
  let droop_\{$line\}_mv = droop
  let cell_\{$line\}_ua = cell
  echo droop_\{$line\}_mv = $&droop
  echo cell_\{$line\}_ua = $&cell
end

* larger case
if droop_bl0_mv > droop_blb3_mv
  echo droop_mv = $&droop_bl0_mv
else
  echo droop_mv = $&droop_blb3_mv
end
if cell_bl0_ua > cell_blb3_ua
  echo cell_ua = $&cell_bl0_ua
else
  echo cell_ua = $&cell_blb3_ua
end

* sizes
echo hand_read_w_um = $&read_w
echo hand_write_w_um = $&write_w
echo hand_read_l_um = $&read_l
echo hand_write_l_um = $&write_l
echo hand_access_w_um = $&access_w
echo hand_pulldown_w_um = $&pulldown_w
.endc"}
