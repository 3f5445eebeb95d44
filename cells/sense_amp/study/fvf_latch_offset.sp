* Study deck: offset of the fvf_latch.sp front end at balance and its signal for 10 uA, by operating points
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice CORNER
.temp TEMP
.param vdd=VDD isig=10u
.include fparams.sp
vdd vdd 0 {vdd}
vsae sae 0 {vdd}
xsei saeb sae vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xsein saeb sae 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
.subckt half dl y vb sae saeb yr vdd a
xl dl y vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wl} l=0.35
xc y vb dl vdd sky130_fd_pr__pfet_01v8_lvt w={wc} l={lc}
xs y sae 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l={ls}
xtn y saeb yr 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xtp y sae yr vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xm a y vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wm} l={lm}
.ends
xr vb vb vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wr} l={lc}
xrs vb vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l={ls}
* y preset: replica of the load at a fraction of its width, always on
xry yr yr vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wry} l=0.35
xrys yr vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l={lry}
xa dl y vb sae saeb yr vdd a half
xb dlb yb vb sae saeb yr vdd b half
xeq y sae yb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xq1 y vdd yb 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xq2 yb vdd y 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* copies into nfet diodes; a cross-coupled inverter pair on a/b regenerates when sal rises
xda a a g 0 sky130_fd_pr__nfet_01v8 w={wn} l={lnn}
xdb b b g 0 sky130_fd_pr__nfet_01v8 w={wn} l={lnn}
xdg g salb 0 0 sky130_fd_pr__nfet_01v8 w={wg} l=0.15
vsal sal 0 0
xsi salb sal vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xsin salb sal 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xlp1 a b h vdd sky130_fd_pr__pfet_01v8 w={wlp} l={llp}
xlp2 b a h vdd sky130_fd_pr__pfet_01v8 w={wlp} l={llp}
xln1 a b f 0 sky130_fd_pr__nfet_01v8 w={wln} l={lln}
xln2 b a f 0 sky130_fd_pr__nfet_01v8 w={wln} l={lln}
xhead h salb vdd vdd sky130_fd_pr__pfet_01v8 w={wh} l=0.15
xfoot f sal 0 0 sky130_fd_pr__nfet_01v8 w={wf} l=0.15
xi2p dout a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xi2n dout a 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
cout dout 0 5f
cdl dl 0 25f
cdlb dlb 0 25f
idl dl 0 {xoff}
idlb dlb 0 0
.param xoff=0
.control
set num_threads=1
op
let dy=(v(y)-v(yb))*1000
let dab=(v(a)-v(b))*1000
echo dy_mv = $&dy
echo dab_mv = $&dab
alterparam xoff=10e-6
reset
op
let sy=(v(y)-v(yb))*1000
let sab=(v(a)-v(b))*1000
echo sy_mv = $&sy
echo sab_mv = $&sab
.endc
.end
