* Study deck: offset of three diode-connected pairs at 5 uA (nfet_01v8 8/1, nfet_01v8_lvt 2/0.15, pfet_01v8_lvt 1/0.35), tt_mm, 1.4 V, -40 C
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.temp -40
.option seed=SEED
vdd vdd 0 1.4
i1 vdd a 5u
i2 vdd b 5u
x1 a a 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1
x2 b b 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1
i3 vdd c 5u
i4 vdd d 5u
x3 c c 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
x4 d d 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
i5 e 0 5u
i6 f 0 5u
x5 e e vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
x6 f f vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
.control
set num_threads=1
op
print v(a)-v(b) v(c)-v(d) v(e)-v(f)
.endc
.end
