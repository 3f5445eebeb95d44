* Study deck: chain_oos.sp with two stages instead of three, their output offset stored on two capacitors in front of
* the latch while PREB is low. The stages run while PREB is low or SAE is high; the latch's inputs are held
* at VDD while PREB is low and then follow the second stage's change through the capacitors.
* PREB is low and SAE is low until 1.0 ns (TSAE is not used); the 10 uA step comes at 3.0 ns. The operating
* point at 0 ns has the stages running and settled, as if they were biased before PREB fell.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice CORNER
.temp TEMP
.param vdd=VDD isig=10u
.include fparams.sp
vdd vdd 0 {vdd}
vsae sae 0 pwl(0 0 1n 0 1.02n {vdd})
vpreb preb 0 pwl(0 0 1n 0 1.02n {vdd})
xsei saeb sae vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xsein saeb sae 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
* en = SAE or not PREB
xena en saeb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xenb en preb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xenc en saeb m 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xend m preb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15

* data lines: precharged and equalized while PREB is low, loads on while SAE is high
xpd1 dl preb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xpd2 dlb preb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xpde dl preb dlb vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xl1 dl saeb vdd vdd sky130_fd_pr__pfet_01v8 w={wl} l={ll}
xl2 dlb saeb vdd vdd sky130_fd_pr__pfet_01v8 w={wl} l={ll}

* bias: a saturated pfet_01v8_lvt of the loads' length sets the stage currents, so that each stage's drop
* follows its loads; it stays on
xpr nb 0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wpr} l={lpr}
xnb nb nb 0 0 sky130_fd_pr__nfet_01v8 w={wnb} l=1

* first stage: y falls when DL is the higher line; the quenchers across its outputs
xt1 t1s nb 0 0 sky130_fd_pr__nfet_01v8 w={wt1} l=1
xs1 t1 en t1s 0 sky130_fd_pr__nfet_01v8 w={ws} l=0.15
xi1 y dl t1 0 sky130_fd_pr__nfet_01v8 w={wi} l={li}
xi2 yb dlb t1 0 sky130_fd_pr__nfet_01v8 w={wi} l={li}
xr1 y 0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wr1} l={lr1}
xr2 yb 0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wr1} l={lr1}
xq1 y vdd yb 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xq2 yb vdd y 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* second stage: z falls when DL is the higher line
xt2 t2s nb 0 0 sky130_fd_pr__nfet_01v8 w={wt2} l=1
xs2 t2 en t2s 0 sky130_fd_pr__nfet_01v8 w={ws} l=0.15
xj1 zb y t2 0 sky130_fd_pr__nfet_01v8 w={wj} l={lj}
xj2 z yb t2 0 sky130_fd_pr__nfet_01v8 w={wj} l={lj}
xr3 z 0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wr2} l={lr2}
xr4 zb 0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wr2} l={lr2}

* output offset storage: the latch's inputs u and ub are held at VDD while PREB is low
xc1 z u sky130_fd_pr__cap_mim_m3_1 w={wc} l={wc}
xc2 zb ub sky130_fd_pr__cap_mim_m3_1 w={wc} l={wc}
xru u preb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xrub ub preb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

* strobed latch on u and ub, outputs reset high while sal is low
vsal sal 0 pwl(0 0 TSAL 0 {TSAL+20p} {vdd} 5.1n {vdd} 5.12n 0)
xlt f sal 0 0 sky130_fd_pr__nfet_01v8 w={wlt} l=0.15
xli1 xa ub f 0 sky130_fd_pr__nfet_01v8 w={wli} l={lli}
xli2 xb u f 0 sky130_fd_pr__nfet_01v8 w={wli} l={lli}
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
let vddl = v(dl) - v(dlb)
let vdy = v(y) - v(yb)
let vdz = v(u) - v(ub)
meas tran dl0 find v(dl) at=2.98n
meas tran o0 find v(y) at=2.98n
meas tran s0 find v(z) at=2.98n
meas tran ddl find vddl at=TSAL
meas tran ddlb find vdy at=TSAL
meas tran oob find vdz at=TSAL
meas tran d1 find v(dout) at=4.9n
meas tran itot avg i(vdd) from=2.5n to=2.98n
wrdata WAVE v(dl) v(dlb) v(y) v(yb) v(u) v(ub) v(qa) v(dout) v(z) v(zb)
.endc
.end
