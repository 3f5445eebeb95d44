* Study deck: offset of the flipped-voltage-follower front end at balance, and its signal for 10 uA
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice CORNER
.temp TEMP
.param vdd=VDD isig=10u
.include fparams.sp
vdd vdd 0 {vdd}
vsae sae 0 {vdd}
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
idl dl 0 {10u+xoff/2}
idlb dlb 0 {10u-xoff/2}
.param xoff=0
.control
set num_threads=1
vsae2 sae2 0 0
dc temp TEMP TEMP 1
op
let dy=(v(y)-v(yb))*1000
let dab=(v(a)-v(b))*1000
let ddl=(v(dl)-v(dlb))*1000
echo dy_mv = $&dy
echo dab_mv = $&dab
echo ddl_mv = $&ddl
alterparam xoff=10e-6
reset
op
let sy=(v(y)-v(yb))*1000
let sab=(v(a)-v(b))*1000
echo sy_mv = $&sy
echo sab_mv = $&sab
.endc
.end
