* Study deck: flipped-voltage-follower data-line load, copies into a gain-boosted current latch, mirror comparator (continuous)
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice CORNER
.temp TEMP
.param vdd=VDD isig=10u
.include fparams.sp
vdd vdd 0 {vdd}
vsae sae 0 pwl(0 0 200p 0 250p {vdd})
.subckt half dl y vb sae vdd a
xl dl y vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wl} l=0.35
xc y vb dl vdd sky130_fd_pr__pfet_01v8_lvt w={wc} l={lc}
xs y sae 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l={ls}
xoff y sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xm a y vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wm} l={lm}
.ends
xr vb vb vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wr} l={lc}
xrs vb sae 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l={ls}
xroff vb sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xa dl y vb sae vdd a half
xb dlb yb vb sae vdd b half
xeq y sae yb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xq1 y vdd yb 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xq2 yb vdd y 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* current latch with gain boost on the copies
xda a a 0 0 sky130_fd_pr__nfet_01v8 w={wn} l={lnn}
xdb b b 0 0 sky130_fd_pr__nfet_01v8 w={wn} l={lnn}
xxa a b 0 0 sky130_fd_pr__nfet_01v8 w={wx} l={lx}
xxb b a 0 0 sky130_fd_pr__nfet_01v8 w={wx} l={lx}
* output: nfet copies into a lvt pfet mirror
xoa m a 0 0 sky130_fd_pr__nfet_01v8 w={wo} l={lo}
xob q b 0 0 sky130_fd_pr__nfet_01v8 w={wo} l={lo}
xpm m m vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wp} l={lp}
xpq q m vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wp} l={lp}
xi2p dout q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xi2n dout q 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
cout dout 0 5f
cdl dl 0 25f
cdlb dlb 0 25f
idl dl 0 pwl(0 0 3n 0 3.02n {SA*isig} 5n {SA*isig} 5.02n 0)
idlb dlb 0 pwl(0 0 3n 0 3.02n {SB*isig} 5n {SB*isig} 5.02n 0)
.control
set num_threads=1
tran 2p 7n
let half=vdd/2
meas tran dl0 find v(dl) at=2.98n
meas tran y0 find v(y) at=2.98n
meas tran vb0 find v(vb) at=2.98n
meas tran a0 find v(a) at=2.98n
meas tran b0 find v(b) at=2.98n
meas tran q0 find v(q) at=2.98n
meas tran d0 find v(dout) at=2.98n
meas tran ddl find v(dl) at=4.9n
meas tran y1 find v(y) at=4.9n
meas tran yb1 find v(yb) at=4.9n
meas tran q1 find v(q) at=4.9n
meas tran d1 find v(dout) at=4.9n
meas tran tc when v(dout)=$&half cross=LAST from=2.98n to=5n
meas tran itot avg i(vdd) from=2.5n to=2.98n
wrdata WAVE v(dl) v(dlb) v(y) v(yb) v(a) v(b) v(q) v(dout)
.endc
.end
