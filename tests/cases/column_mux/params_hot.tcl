# column_mux parameters at a temperature that the constants deck does not sweep
set mux(read_w) 9.0
set mux(read_l) 0.2
set mux(write_w) 1.0
set mux(write_l) 0.2
set mux(droop_share) 150
set mux(vdd) {1.4 1.95}
set mux(temp) {-40 150}
