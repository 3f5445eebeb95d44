* Device constants of the sense amplifier's low-Vt pfets, one finger of each, at tt, ss and sf only
* (at ff and fs, 125 C the fit finds no threshold current); cells/bitcell_dvt/device_constants.tcl runs it with -corners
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

* one finger of each low-Vt pfet of the amplifier
vpl_w1p75_l0p35 drain_p dpl_w1p75_l0p35 0
xpl_w1p75_l0p35 dpl_w1p75_l0p35 gate_p 0 bulk_p sky130_fd_pr__pfet_01v8_lvt w=1.75 l=0.35
vpl_w2p0_l0p35 drain_p dpl_w2p0_l0p35 0
xpl_w2p0_l0p35 dpl_w2p0_l0p35 gate_p 0 bulk_p sky130_fd_pr__pfet_01v8_lvt w=2.0 l=0.35
vpl_w0p7_l0p35 drain_p dpl_w0p7_l0p35 0
xpl_w0p7_l0p35 dpl_w0p7_l0p35 gate_p 0 bulk_p sky130_fd_pr__pfet_01v8_lvt w=0.7 l=0.35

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
