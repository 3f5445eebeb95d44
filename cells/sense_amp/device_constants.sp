* Device constants of the sense amplifier's transistors, one finger of each
* cells/bitcell_dvt/device_constants.tcl fills in the model library and the corner, runs this deck once per corner and fits the curves
.lib @MODELS@ @CORNER@

* bias: drain follows the gate times the gain of edrain, plus vdoff
vgate gate 0 0
edrain drive 0 gate 0 0
vdoff drain drive 0.05
vbulk bulk 0 0

* p-channel devices see every bias negated
egate_p gate_p 0 gate 0 -1
edrain_p drain_p 0 drain 0 -1
ebulk_p bulk_p 0 bulk 0 -1

* one finger of each device kind of the amplifier
vn_w4p0_l0p15 drain dn_w4p0_l0p15 0
xn_w4p0_l0p15 dn_w4p0_l0p15 gate 0 bulk sky130_fd_pr__nfet_01v8 w=4.0 l=0.15
vn_w1p0_l0p15 drain dn_w1p0_l0p15 0
xn_w1p0_l0p15 dn_w1p0_l0p15 gate 0 bulk sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
vn_w4p0_l0p5 drain dn_w4p0_l0p5 0
xn_w4p0_l0p5 dn_w4p0_l0p5 gate 0 bulk sky130_fd_pr__nfet_01v8 w=4.0 l=0.5
vn_w4p0_l0p25 drain dn_w4p0_l0p25 0
xn_w4p0_l0p25 dn_w4p0_l0p25 gate 0 bulk sky130_fd_pr__nfet_01v8 w=4.0 l=0.25
vn_w2p0_l1p0 drain dn_w2p0_l1p0 0
xn_w2p0_l1p0 dn_w2p0_l1p0 gate 0 bulk sky130_fd_pr__nfet_01v8 w=2.0 l=1.0
vnl_w2p0_l0p35 drain dnl_w2p0_l0p35 0
xnl_w2p0_l0p35 dnl_w2p0_l0p35 gate 0 bulk sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.35
vp_w2p4_l0p15 drain_p dp_w2p4_l0p15 0
xp_w2p4_l0p15 dp_w2p4_l0p15 gate_p 0 bulk_p sky130_fd_pr__pfet_01v8 w=2.4 l=0.15
vp_w2p0_l0p15 drain_p dp_w2p0_l0p15 0
xp_w2p0_l0p15 dp_w2p0_l0p15 gate_p 0 bulk_p sky130_fd_pr__pfet_01v8 w=2.0 l=0.15
vp_w0p42_l0p5 drain_p dp_w0p42_l0p5 0
xp_w0p42_l0p5 dp_w0p42_l0p5 gate_p 0 bulk_p sky130_fd_pr__pfet_01v8 w=0.42 l=0.5

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
foreach celsius -40 27 125
  option temp = $celsius

  * threshold at 50 mV drain bias
  alter edrain gain=0
  alter vdoff dc=0.05
  alter vbulk dc=0
  dc vgate 0 1.95 0.005
  wrdata linear_$celsius all

  * body effect at 0.4 V source to bulk
  alter vbulk dc=-0.4
  dc vgate 0 1.95 0.005
  wrdata body_$celsius all
  alter vbulk dc=0

  * saturation with the drain on the gate
  alter edrain gain=1
  alter vdoff dc=0
  dc vgate 0 1.95 0.01
  wrdata diode_$celsius all

  * drain-induced barrier lowering at 1.8 V drain
  alter edrain gain=0
  alter vdoff dc=1.8
  dc vgate 0 1.95 0.005
  wrdata saturation_$celsius all

  * linear region at 1.8 V gate
  alter vgate dc=1.8
  dc vdoff 0 0.3 0.05
  wrdata output_$celsius all
  alter vgate dc=0
end
quit
.endc

.end
