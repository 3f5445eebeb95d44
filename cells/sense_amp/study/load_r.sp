* Study deck: small-signal resistance of the data-line load, a pfet_01v8 LW/0.15 um with its gate at 0 V, carrying 10 uA
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice CORNER
.temp TEMP
vdd vdd 0 VDD
xl dl 0 vdd vdd sky130_fd_pr__pfet_01v8 w=LW l=0.15
i1 dl 0 10u
.control
op
let r = (VDD - v(dl)) / 10u
echo ohm $&r
.endc
.end
