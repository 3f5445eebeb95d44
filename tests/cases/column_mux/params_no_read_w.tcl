# column_mux parameters without the read width
set mux(read_l) 0.2
set mux(write_w) 1.0
set mux(write_l) 0.2
set mux(droop_share) 150
set mux(vdd) {1.4 1.95}
set mux(temp) {-40 125}
