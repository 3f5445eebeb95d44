* Study deck: bitline droop against the read pfet width of a mux gate (a lone pfet_01v8 at L 0.2 and the 1 um write nfet, no contacts), the data line held XX V below VDD
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice CORNER
.temp TEMP
vdd vdd 0 VDD
vwl wl 0 pwl(0 0 100p 0 120p VDD)
xr bl0 0 dl vdd sky130_fd_pr__pfet_01v8 w=WW l=0.2
xw bl0 vdd dl 0 sky130_fd_pr__nfet_01v8 w=1 l=0.2
xax bl0 wl q 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xpd q wl 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
cbl bl0 0 25f
vdl dl 0 {VDD-XX}
.ic v(bl0)=VDD
.control
set num_threads=1
tran 1p 2.2n uic
meas tran lo min v(bl0) from=100p to=2.2n
let d = (VDD - lo)*1000
echo droop $&d
.endc
.end
