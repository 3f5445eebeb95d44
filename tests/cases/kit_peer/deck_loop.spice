* deck whose control block loops
xdut bl blb wl vdd GND q qb vdd GND bitcell_dvt
vsupply vdd GND {vdd}
.control
let count = 0
while count < 3
  op
  let count = count + 1
end
.endc
.end
