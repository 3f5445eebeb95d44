* Word-line charge of one extracted array row
* arrays/array_rc.tcl writes row.spice from the extracted netlist and fills in the fields below
.lib @MODELS@ tt
.include row.spice
.temp 27

vword @PORT@ 0 pwl(0 0 @RISE@ @SUPPLY@)

.control
set num_threads=1
tran @STEP@ @STOP@
meas tran charge_mid integ i(vword) from=0 to=@MID@
meas tran charge_end integ i(vword) from=0 to=@STOP@
quit
.endc

.end
