* Study deck: chain_oos2b.sp with an output latch: two NOR gates behind the StrongARM's inverters hold DOUT
* from one read to the next, and DOUT starts at the value opposite to the read (sense a starts high, b low),
* so that the delay of both senses is that of a change of DOUT. PREB as in chain_oos2b.sp (tpre).
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice CORNER
.temp TEMP
.param vdd=VDD isig=10u
.include fparams.sp
vdd vdd 0 {vdd}
vsae sae 0 pwl(0 0 {tpre} 0 {tpre+20p} {vdd})
vpreb preb 0 pwl(0 {vdd} 0.5n {vdd} 0.52n 0 {tpre} 0 {tpre+20p} {vdd})
xsei saeb sae vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xsein saeb sae 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
* en = SAE or not PREB, from a NOR of SAE and the inverted PREB, so that en does not dip when PREB rises
* as SAE rises
xpi1 prebb preb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xpi2 prebb preb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xno1 m sae vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
xno2 enb prebb m vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
xno3 enb sae 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15
xno4 enb prebb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15
xen1 en enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xen2 en enb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15

* data lines: precharged and equalized while PREB is low, loads on while PREB is low or SAE is high
xpd1 dl preb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xpd2 dlb preb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xpde dl preb dlb vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xl1 dl enb vdd vdd sky130_fd_pr__pfet_01v8 w={wl} l={ll}
xl2 dlb enb vdd vdd sky130_fd_pr__pfet_01v8 w={wl} l={ll}

* bias: a saturated pfet_01v8_lvt of the loads' length sets the stage currents, so that each stage's drop
* follows its loads; it stays on
xpr nb 0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wpr} l={lpr}
xnb nb nb 0 0 sky130_fd_pr__nfet_01v8 w={wnb} l=1
* a gate capacitor on nb holds it when the tails switch on
xcnb 0 nb 0 0 sky130_fd_pr__nfet_01v8 w={wcb} l=5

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
xru u preb vdd vdd sky130_fd_pr__pfet_01v8 w={wru} l=0.15
xrub ub preb vdd vdd sky130_fd_pr__pfet_01v8 w={wru} l=0.15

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

* output latch behind an inverter on each of the StrongARM's outputs, so that both carry the same load
* whatever DOUT holds: DOUT = NOR(qbn, DOUTB) and DOUTB = NOR(qan, DOUT), so DOUT goes high when qa falls,
* that is when DL is the higher line, and holds while the StrongARM resets
xi1p qan qa vdd vdd sky130_fd_pr__pfet_01v8 w={wip} l=0.15
xi1n qan qa 0 0 sky130_fd_pr__nfet_01v8 w={win} l=0.15
xd1p qbn qb vdd vdd sky130_fd_pr__pfet_01v8 w={wip} l=0.15
xd1n qbn qb 0 0 sky130_fd_pr__nfet_01v8 w={win} l=0.15
xo1a o1 qbn vdd vdd sky130_fd_pr__pfet_01v8 w={wno} l=0.15
xo1b dout doutb o1 vdd sky130_fd_pr__pfet_01v8 w={wno} l=0.15
xo1c dout qbn 0 0 sky130_fd_pr__nfet_01v8 w={wnn} l=0.15
xo1d dout doutb 0 0 sky130_fd_pr__nfet_01v8 w={wnn} l=0.15
xo2a o2 qan vdd vdd sky130_fd_pr__pfet_01v8 w={wno} l=0.15
xo2b doutb dout o2 vdd sky130_fd_pr__pfet_01v8 w={wno} l=0.15
xo2c doutb qan 0 0 sky130_fd_pr__nfet_01v8 w={wnn} l=0.15
xo2d doutb dout 0 0 sky130_fd_pr__nfet_01v8 w={wnn} l=0.15
cout dout 0 5f
coutb doutb 0 5f
.ic v(dout)={SA*vdd} v(doutb)={SB*vdd}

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
