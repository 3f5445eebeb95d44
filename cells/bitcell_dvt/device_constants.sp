* Device constants of the bitcell transistors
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

* latch n-channel, widths that the pull-down can take
vn_w0p42 drain dn_w0p42 0
xn_w0p42 dn_w0p42 gate 0 bulk sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
vn_w0p5 drain dn_w0p5 0
xn_w0p5 dn_w0p5 gate 0 bulk sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
vn_w0p55 drain dn_w0p55 0
xn_w0p55 dn_w0p55 gate 0 bulk sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
vn_w0p64 drain dn_w0p64 0
xn_w0p64 dn_w0p64 gate 0 bulk sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
vn_w0p74 drain dn_w0p74 0
xn_w0p74 dn_w0p74 gate 0 bulk sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
vn_w0p84 drain dn_w0p84 0
xn_w0p84 dn_w0p84 gate 0 bulk sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
vn_w1p0 drain dn_w1p0 0
xn_w1p0 dn_w1p0 gate 0 bulk sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
vn_w1p26 drain dn_w1p26 0
xn_w1p26 dn_w1p26 gate 0 bulk sky130_fd_pr__nfet_01v8 w=1.26 l=0.15

* low-Vt access, lengths up to the raised-length fault
vl_l0p15 drain dl_l0p15 0
xl_l0p15 dl_l0p15 gate 0 bulk sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
vl_l0p18 drain dl_l0p18 0
xl_l0p18 dl_l0p18 gate 0 bulk sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.18
vl_l0p2 drain dl_l0p2 0
xl_l0p2 dl_l0p2 gate 0 bulk sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.2
vl_l0p25 drain dl_l0p25 0
xl_l0p25 dl_l0p25 gate 0 bulk sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.25
vl_l0p3 drain dl_l0p3 0
xl_l0p3 dl_l0p3 gate 0 bulk sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.3
vl_l0p35 drain dl_l0p35 0
xl_l0p35 dl_l0p35 gate 0 bulk sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
vl_l0p4 drain dl_l0p4 0
xl_l0p4 dl_l0p4 gate 0 bulk sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.4
vl_l0p45 drain dl_l0p45 0
xl_l0p45 dl_l0p45 gate 0 bulk sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.45
vl_l0p5 drain dl_l0p5 0
xl_l0p5 dl_l0p5 gate 0 bulk sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
vl_l0p55 drain dl_l0p55 0
xl_l0p55 dl_l0p55 gate 0 bulk sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.55
vl_l0p6 drain dl_l0p6 0
xl_l0p6 dl_l0p6 gate 0 bulk sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.6
vl_l0p65 drain dl_l0p65 0
xl_l0p65 dl_l0p65 gate 0 bulk sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.65
vl_l0p7 drain dl_l0p7 0
xl_l0p7 dl_l0p7 gate 0 bulk sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.7
vl_l0p8 drain dl_l0p8 0
xl_l0p8 dl_l0p8 gate 0 bulk sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.8
vl_l0p9 drain dl_l0p9 0
xl_l0p9 dl_l0p9 gate 0 bulk sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.9
vl_l1p0 drain dl_l1p0 0
xl_l1p0 dl_l1p0 gate 0 bulk sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.0

* pull-up
vp_w0p42 drain_p dp_w0p42 0
xp_w0p42 dp_w0p42 gate_p 0 bulk_p sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
vp_w0p55 drain_p dp_w0p55 0
xp_w0p55 dp_w0p55 gate_p 0 bulk_p sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
vp_w0p64 drain_p dp_w0p64 0
xp_w0p64 dp_w0p64 gate_p 0 bulk_p sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
vp_w0p84 drain_p dp_w0p84 0
xp_w0p84 dp_w0p84 gate_p 0 bulk_p sky130_fd_pr__pfet_01v8 w=0.84 l=0.15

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
