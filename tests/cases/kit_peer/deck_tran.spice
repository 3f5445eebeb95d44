* deck that runs a transient
xdut bl blb wl vdd GND q qb vdd GND bitcell_dvt
vsupply vdd GND {vdd}
.control
tran 1p 1n
.endc
.end
