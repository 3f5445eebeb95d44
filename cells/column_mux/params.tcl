# column_mux parameters

# Device sizes in um, read_w written by sizing.tcl. Each device is two fingers of half its width, so W
# is the total.
set mux(read_w) 10.3
set mux(read_l) 0.2
set mux(write_w) 1.0
set mux(write_l) 0.2

# Share of the 300 mV read droop that the mux may take, in mV; the sense amplifier's load has the rest
set mux(droop_share) 150

# Supplies in V and temperatures in C of the specification
set mux(vdd) {1.4 1.95}
set mux(temp) {-40 125}
