* Study deck: passive pfet data-line loads, a continuous three-stage amplifier, nfet_01v8 quenchers across the first stage
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice CORNER
.temp TEMP
.param vdd=VDD isig=10u
.include fparams.sp
vdd vdd 0 {vdd}
vsae sae 0 pwl(0 0 TSAE 0 {TSAE+20p} {vdd})
xsei saeb sae vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xsein saeb sae 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15

* data-line loads, on while SAE is high
xl1 dl saeb vdd vdd sky130_fd_pr__pfet_01v8 w={wl} l={ll}
xl2 dlb saeb vdd vdd sky130_fd_pr__pfet_01v8 w={wl} l={ll}

* first stage: y falls when DL is the higher line
xt1 t1 sae 0 0 sky130_fd_pr__nfet_01v8 w={wt1} l={lt1}
xi1 y dl t1 0 sky130_fd_pr__nfet_01v8 w={wi} l={li}
xi2 yb dlb t1 0 sky130_fd_pr__nfet_01v8 w={wi} l={li}
xr1 y saeb vdd vdd sky130_fd_pr__pfet_01v8 w={wr1} l={lr1}
xr2 yb saeb vdd vdd sky130_fd_pr__pfet_01v8 w={wr1} l={lr1}
xeq y sae yb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xpy y sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xpyb yb sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xq1 y vdd yb 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xq2 yb vdd y 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* second stage
xt2 t2 sae 0 0 sky130_fd_pr__nfet_01v8 w={wt2} l={lt2}
xj1 z y t2 0 sky130_fd_pr__nfet_01v8 w={wj} l={lj}
xj2 zb yb t2 0 sky130_fd_pr__nfet_01v8 w={wj} l={lj}
xr3 z saeb vdd vdd sky130_fd_pr__pfet_01v8 w={wr2} l={lr2}
xr4 zb saeb vdd vdd sky130_fd_pr__pfet_01v8 w={wr2} l={lr2}
xpz z sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xpzb zb sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

* third stage, mirror load: o falls when DL is the lower line
xt3 t3 sae 0 0 sky130_fd_pr__nfet_01v8 w={wt3} l={lt3}
xk1 m z t3 0 sky130_fd_pr__nfet_01v8 w={wk} l={lk}
xk2 o zb t3 0 sky130_fd_pr__nfet_01v8 w={wk} l={lk}
xm1 m m vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wm} l={lm}
xm2 o m vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wm} l={lm}

* output buffer
xb1p ob o vdd vdd sky130_fd_pr__pfet_01v8 w={wbp} l=0.15
xb1n ob o 0 0 sky130_fd_pr__nfet_01v8 w={wbn} l=0.15
xb2p dout ob vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xb2n dout ob 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
cout dout 0 5f

cdl dl 0 25f
cdlb dlb 0 25f
idl dl 0 pwl(0 0 3n 0 3.02n {SA*isig} 5n {SA*isig} 5.02n 0)
idlb dlb 0 pwl(0 0 3n 0 3.02n {SB*isig} 5n {SB*isig} 5.02n 0)
.control
set num_threads=1
tran 2p 5.5n
meas tran dl0 find v(dl) at=2.98n
meas tran o0 find v(y) at=2.98n
meas tran s0 find v(z) at=2.98n
meas tran oo find v(o) at=2.98n
let vddl = v(dl) - v(dlb)
let vdy = v(y) - v(yb)
let vdz = v(z) - v(zb)
meas tran ddl find vddl at=3.5n
meas tran ddlb find vdy at=3.5n
meas tran oob find vdz at=3.5n
meas tran d1 find v(dout) at=4.9n
meas tran itot avg i(vdd) from=2.5n to=2.98n
wrdata WAVE v(dl) v(dlb) v(y) v(yb) v(z) v(zb) v(o) v(dout)
.endc
.end
