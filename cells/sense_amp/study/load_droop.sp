* Study deck: bitline droop with a lone read pfet of width WW (L 0.2, with the 1 um write nfet, no contacts) into a data line held by a pfet_01v8 load LW/0.15 um and the gate of a 32/0.5 um nfet_01v8 input device
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice CORNER
.temp TEMP
vdd vdd 0 VDD
vwl wl 0 pwl(0 0 100p 0 120p VDD)
xr bl0 0 dl vdd sky130_fd_pr__pfet_01v8 w=WW l=0.2
xw bl0 vdd dl 0 sky130_fd_pr__nfet_01v8 w=1 l=0.2
xax bl0 wl q 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xpd q wl 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
cbl bl0 0 25f
xl dl 0 vdd vdd sky130_fd_pr__pfet_01v8 w=LW l=0.15
xin yd dl ts 0 sky130_fd_pr__nfet_01v8 w=32 l=0.5
vyd yd 0 {VDD-0.1}
vts ts 0 0.55
.ic v(bl0)=VDD v(dl)=VDD
.control
set num_threads=1
tran 1p 2.2n uic
meas tran lo min v(bl0) from=100p to=2.2n
meas tran dlo min v(dl) from=100p to=2.2n
let d = (VDD - lo)*1000
let dd = (VDD - dlo)*1000
echo droop $&d dl $&dd
.endc
.end
