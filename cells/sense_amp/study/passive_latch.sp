* Study deck: passive lvt pfet data-line loads, nfet preamp with pfet loads (quenchers, equalizer), strobed latch
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice CORNER
.temp TEMP
.param vdd=VDD isig=10u
.include fparams.sp
vdd vdd 0 {vdd}
vsae sae 0 pwl(0 0 TSAE 0 {TSAE+20p} {vdd})
xsei saeb sae vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xsein saeb sae 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
* data-line loads, on while SAE is high
xl1 dl saeb vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wl} l=0.35
xl2 dlb saeb vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wl} l=0.35
* preamp: nfet pair, tail sink on SAE, pfet loads, equalizer, quenchers
xp1 o dl s 0 sky130_fd_pr__nfet_01v8 w={wp} l={lp}
xp2 ob dlb s 0 sky130_fd_pr__nfet_01v8 w={wp} l={lp}
xt s sae 0 0 sky130_fd_pr__nfet_01v8 w={wt} l={lt}
* tail preset: a replica of one pair device at a fraction of its width, its gate at VDD, always on
xsr vdd vdd sr 0 sky130_fd_pr__nfet_01v8 w={wsr} l={lp}
xsrs sr vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l={lsr}
xsw s saeb sr 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xr1 o saeb vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wr} l={lr}
xr2 ob saeb vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wr} l={lr}
xeq o sae ob vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xq1 o vdd ob 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xq2 ob vdd o 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* strobed latch (StrongARM): inputs o/ob, outputs reset high while sal is low
vsal sal 0 pwl(0 0 TSAL 0 {TSAL+20p} {vdd} 5.1n {vdd} 5.12n 0)
xlt f sal 0 0 sky130_fd_pr__nfet_01v8 w={wlt} l=0.15
xli1 xa o f 0 sky130_fd_pr__nfet_01v8_lvt w={wli} l={lli}
xli2 xb ob f 0 sky130_fd_pr__nfet_01v8_lvt w={wli} l={lli}
xln1 qa qb xa 0 sky130_fd_pr__nfet_01v8_lvt w={wln} l=0.15
xln2 qb qa xb 0 sky130_fd_pr__nfet_01v8_lvt w={wln} l=0.15
xlp1 qa qb vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wlp} l=0.35
xlp2 qb qa vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wlp} l=0.35
xrs1 qa sal vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xrs2 qb sal vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xrs3 xa sal vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xrs4 xb sal vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* DOUT: qb falls when ob is lower than o... buffer
xi1p dout qb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xi1n dout qb 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
cout dout 0 5f
xd1p doutb qa vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xd1n doutb qa 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
coutb doutb 0 5f
cdl dl 0 25f
cdlb dlb 0 25f
idl dl 0 pwl(0 0 3n 0 3.02n {SA*isig} 5n {SA*isig} 5.02n 0)
idlb dlb 0 pwl(0 0 3n 0 3.02n {SB*isig} 5n {SB*isig} 5.02n 0)
.control
set num_threads=1
tran 2p 5.5n
let half=vdd/2
meas tran dl0 find v(dl) at=2.98n
meas tran o0 find v(o) at=2.98n
meas tran s0 find v(s) at=2.98n
meas tran ddl find v(dl) at=3.5n
meas tran ddlb find v(dlb) at=3.5n
meas tran oo find v(o) at=3.5n
meas tran oob find v(ob) at=3.5n
meas tran d1 find v(dout) at=4.9n
meas tran itot avg i(vdd) from=2.5n to=2.98n
wrdata WAVE v(dl) v(dlb) v(o) v(ob) v(qa) v(qb) v(s) v(dout)
.endc
.end
