* Study deck: passive pfet data-line loads, a strobed latch (StrongARM) whose large nfet_01v8 input pair sits on the data lines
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
* strobed latch: input pair on the data lines, outputs reset high while sal is low
vsal sal 0 pwl(0 0 TSAL 0 {TSAL+20p} {vdd} 5.1n {vdd} 5.12n 0)
xlt f sal 0 0 sky130_fd_pr__nfet_01v8 w={wlt} l=0.15
xli1 xa dl f 0 sky130_fd_pr__nfet_01v8 w={wi} l={li}
xli2 xb dlb f 0 sky130_fd_pr__nfet_01v8 w={wi} l={li}
xln1 qa qb xa 0 sky130_fd_pr__nfet_01v8_lvt w={wln} l={lln}
xln2 qb qa xb 0 sky130_fd_pr__nfet_01v8_lvt w={wln} l={lln}
xlp1 qa qb vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wlp} l={llp}
xlp2 qb qa vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wlp} l={llp}
xrs1 qa sal vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xrs2 qb sal vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xrs3 xa sal vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xrs4 xb sal vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* DOUT low when DL carries the current: qa falls when DL is the higher line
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
let half=vdd/2
meas tran dl0 find v(dl) at=2.98n
meas tran ddl find v(dl) at=3.5n
meas tran ddlb find v(dlb) at=3.5n
meas tran d1 find v(dout) at=4.9n
meas tran itot avg i(vdd) from=2.5n to=2.98n
wrdata WAVE v(dl) v(dlb) v(qa) v(qb) v(xa) v(xb) v(f) v(dout)
.endc
.end
