* Study deck: the first two stages of chain2.sp as a preamplifier, then a StrongARM latch strobed by sal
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

* bias: a saturated pfet_01v8 sets the stage currents, so that each stage's drop follows the pfet loads;
* it stays on, because a switched reference takes nanoseconds to charge the sinks' gates
xpr nb 0 vdd vdd sky130_fd_pr__pfet_01v8 w={wpr} l={lpr}
xnb nb nb 0 0 sky130_fd_pr__nfet_01v8 w={wnb} l=1

* first stage: y falls when DL is the higher line
xt1 t1s nb 0 0 sky130_fd_pr__nfet_01v8 w={wt1} l=1
xs1 t1 sae t1s 0 sky130_fd_pr__nfet_01v8 w={ws} l=0.15
xi1 y dl t1 0 sky130_fd_pr__nfet_01v8 w={wi} l={li}
xi2 yb dlb t1 0 sky130_fd_pr__nfet_01v8 w={wi} l={li}
xr1 y saeb vdd vdd sky130_fd_pr__pfet_01v8 w={wr1} l={lr1}
xr2 yb saeb vdd vdd sky130_fd_pr__pfet_01v8 w={wr1} l={lr1}
xeq y sae yb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xpy y sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xpyb yb sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xq1 y vdd yb 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xq2 yb vdd y 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* second stage: z falls when DL is the higher line
xt2 t2s nb 0 0 sky130_fd_pr__nfet_01v8 w={wt2} l=1
xs2 t2 sae t2s 0 sky130_fd_pr__nfet_01v8 w={ws} l=0.15
xj1 zb y t2 0 sky130_fd_pr__nfet_01v8 w={wj} l={lj}
xj2 z yb t2 0 sky130_fd_pr__nfet_01v8 w={wj} l={lj}
xr3 z saeb vdd vdd sky130_fd_pr__pfet_01v8 w={wr2} l={lr2}
xr4 zb saeb vdd vdd sky130_fd_pr__pfet_01v8 w={wr2} l={lr2}
xpz z sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xpzb zb sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

* strobed latch on the preamplifier's outputs, outputs reset high while sal is low
vsal sal 0 pwl(0 0 TSAL 0 {TSAL+20p} {vdd} 5.1n {vdd} 5.12n 0)
xlt f sal 0 0 sky130_fd_pr__nfet_01v8 w={wlt} l=0.15
xli1 xa zb f 0 sky130_fd_pr__nfet_01v8 w={wli} l={lli}
xli2 xb z f 0 sky130_fd_pr__nfet_01v8 w={wli} l={lli}
xln1 qa qb xa 0 sky130_fd_pr__nfet_01v8_lvt w={wln} l={lln}
xln2 qb qa xb 0 sky130_fd_pr__nfet_01v8_lvt w={wln} l={lln}
xlp1 qa qb vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wlp} l={llp}
xlp2 qb qa vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wlp} l={llp}
xrs1 qa sal vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xrs2 qb sal vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xrs3 xa sal vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xrs4 xb sal vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

* DOUT high when qa falls, that is when DL is the higher line
xi1p dout qa vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xi1n dout qa 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
cout dout 0 5f
xd1p doutb qb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xd1n doutb qb 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
coutb doutb 0 5f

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
let vddl = v(dl) - v(dlb)
let vdy = v(y) - v(yb)
let vdz = v(z) - v(zb)
meas tran ddl find vddl at=TSAL
meas tran ddlb find vdy at=TSAL
meas tran oob find vdz at=TSAL
meas tran d1 find v(dout) at=4.9n
meas tran itot avg i(vdd) from=2.5n to=2.98n
wrdata WAVE v(dl) v(dlb) v(y) v(yb) v(z) v(zb) v(qa) v(dout)
.endc
.end
