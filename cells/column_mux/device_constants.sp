* Device constants of the column mux transistors, one finger of each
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

* write n-channel fingers
vn_w0p42 drain dn_w0p42 0
xn_w0p42 dn_w0p42 gate 0 bulk sky130_fd_pr__nfet_01v8 w=0.42 l=0.2
vn_w0p5 drain dn_w0p5 0
xn_w0p5 dn_w0p5 gate 0 bulk sky130_fd_pr__nfet_01v8 w=0.5 l=0.2
vn_w0p75 drain dn_w0p75 0
xn_w0p75 dn_w0p75 gate 0 bulk sky130_fd_pr__nfet_01v8 w=0.75 l=0.2
vn_w1p0 drain dn_w1p0 0
xn_w1p0 dn_w1p0 gate 0 bulk sky130_fd_pr__nfet_01v8 w=1.0 l=0.2

* read p-channel fingers, the widths that the sizing may choose
vp_w2p0 drain_p dp_w2p0 0
xp_w2p0 dp_w2p0 gate_p 0 bulk_p sky130_fd_pr__pfet_01v8 w=2.0 l=0.2
vp_w3p0 drain_p dp_w3p0 0
xp_w3p0 dp_w3p0 gate_p 0 bulk_p sky130_fd_pr__pfet_01v8 w=3.0 l=0.2
vp_w4p0 drain_p dp_w4p0 0
xp_w4p0 dp_w4p0 gate_p 0 bulk_p sky130_fd_pr__pfet_01v8 w=4.0 l=0.2
vp_w4p5 drain_p dp_w4p5 0
xp_w4p5 dp_w4p5 gate_p 0 bulk_p sky130_fd_pr__pfet_01v8 w=4.5 l=0.2
vp_w5p0 drain_p dp_w5p0 0
xp_w5p0 dp_w5p0 gate_p 0 bulk_p sky130_fd_pr__pfet_01v8 w=5.0 l=0.2
vp_w6p0 drain_p dp_w6p0 0
xp_w6p0 dp_w6p0 gate_p 0 bulk_p sky130_fd_pr__pfet_01v8 w=6.0 l=0.2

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
