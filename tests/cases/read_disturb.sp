* Read disturb: access from a bitline at VDD, word line at VDD, into a pull-down holding 0
* tests/test_sizing.tcl fills in the model library
.lib @MODELS@ tt
.param vdd=1.8

vbl bl 0 {vdd}
vwl wl 0 {vdd}
vqb qb 0 {vdd}

* start-size and floor pull-downs, each with its own access
xax_wide bl wl q_wide 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xpd_wide q_wide qb 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xax_floor bl wl q_floor 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xpd_floor q_floor qb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

.control
set num_threads=1
option temp = 27
op
echo "q_wide = $&v(q_wide)"
echo "q_floor = $&v(q_floor)"
.endc

.end
