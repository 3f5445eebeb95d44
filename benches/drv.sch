v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Data retention voltage. The hold butterfly of the butterfly bench is swept at every supply from 1.0 V down to 10 mV in 10 mV steps, with the bitlines following the supply, and each curve pair is written as drv_MV_fq.txt and drv_MV_fqb.txt. The post script cells/bitcell_dvt/drv.tcl walks them down from the top with the butterfly's own SNM measure.} -640 -300 0 0 0.3 0.3 {}
C {cells/bitcell_dvt/bitcell_dvt.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -80 -50 0 0 {name=l1 sig_type=std_logic lab=bl}
C {lab_pin.sym} 80 -50 0 1 {name=l2 sig_type=std_logic lab=blb}
C {lab_pin.sym} -80 -20 0 0 {name=l3 sig_type=std_logic lab=wl}
C {lab_pin.sym} 0 -90 1 0 {name=l4 sig_type=std_logic lab=vdd}
C {gnd.sym} 0 90 0 0 {name=l5 lab=GND}
C {lab_pin.sym} -80 30 0 0 {name=l6 sig_type=std_logic lab=q}
C {lab_pin.sym} 80 30 0 1 {name=l7 sig_type=std_logic lab=qb}
C {lab_pin.sym} 40 -90 1 0 {name=l24 sig_type=std_logic lab=vdd}
C {gnd.sym} 40 90 0 0 {name=l25 lab=GND}
C {vsource.sym} -600 0 0 0 {name=vsupply value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -600 -30 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {gnd.sym} -600 30 0 0 {name=l9 lab=GND}
C {vsource.sym} -500 0 0 0 {name=vbl value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -500 -30 0 0 {name=l10 sig_type=std_logic lab=bl}
C {gnd.sym} -500 30 0 0 {name=l11 lab=GND}
C {vsource.sym} -400 0 0 0 {name=vblb value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -400 -30 0 0 {name=l12 sig_type=std_logic lab=blb}
C {gnd.sym} -400 30 0 0 {name=l13 lab=GND}
C {vsource.sym} -300 0 0 0 {name=vwl value=0 savecurrent=false}
C {lab_pin.sym} -300 -30 0 0 {name=l14 sig_type=std_logic lab=wl}
C {gnd.sym} -300 30 0 0 {name=l15 lab=GND}
C {vsource.sym} -600 200 0 0 {name=vq value=0 savecurrent=false}
C {lab_pin.sym} -600 170 0 0 {name=l16 sig_type=std_logic lab=fq}
C {gnd.sym} -600 230 0 0 {name=l17 lab=GND}
C {res.sym} -500 200 0 0 {name=rq value=1e12 footprint=1206 device=resistor m=1}
C {lab_pin.sym} -500 170 0 0 {name=l18 sig_type=std_logic lab=fq}
C {lab_pin.sym} -500 230 0 0 {name=l19 sig_type=std_logic lab=q}
C {vsource.sym} -400 200 0 0 {name=vqb value=0 savecurrent=false}
C {lab_pin.sym} -400 170 0 0 {name=l20 sig_type=std_logic lab=fqb}
C {gnd.sym} -400 230 0 0 {name=l21 lab=GND}
C {res.sym} -300 200 0 0 {name=rqb value=1e12 footprint=1206 device=resistor m=1}
C {lab_pin.sym} -300 170 0 0 {name=l22 sig_type=std_logic lab=fqb}
C {lab_pin.sym} -300 230 0 0 {name=l23 sig_type=std_logic lab=qb}
C {code_shown.sym} 200 -200 0 0 {name=step only_toplevel=false value="tcleval(.param sweep_points=[dict get \{ci 200 full 1000\} $bench_form])"}
C {code_shown.sym} 200 -120 0 0 {name=control only_toplevel=false value=".param drv_start=1.0 drv_floor=0.01
.csparam start_supply=\{drv_start\}
.csparam floor_supply=\{drv_floor\}
.csparam points=\{sweep_points\}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Steps are counted in whole millivolts so that the file names come out exact.
let millivolts = 1000 * start_supply
while millivolts > 1000 * floor_supply - 0.5
  setplot const
  set tag = $&millivolts
  let supply = millivolts / 1000
  let step = supply / points
  let start = -step
  let stop = supply + step
  alter vsupply dc = $&supply
  alter vbl dc = $&supply
  alter vblb dc = $&supply

  alter rq 1e-3
  dc vq $&start $&stop $&step
  wrdata drv_\{$tag\}_fq.txt v(q) v(qb) v(vdd)
  alter rq 1e12
  alter rqb 1e-3
  dc vqb $&start $&stop $&step
  wrdata drv_\{$tag\}_fqb.txt v(qb) v(q) v(vdd)
  alter rqb 1e12

  destroy all
  setplot const
  let millivolts = millivolts - 10
end
.endc"}
