* Bitline droop with the data line held below VDD: the bitcell's read stack pulls a 25 fF bitline
* through one selected column_mux gate (schematic) into a source at VDD less @DROP@ V.
* tests/test_sense_amp_sizing.tcl fills in the placeholders and compares the figure with the hand
* droop of cells/sense_amp/sizing.tcl.
.lib @MODELS@ @CORNER@
.include @MUX@
.temp @TEMP@
vdd vdd 0 @VDD@
vwl wl 0 pwl(0 0 100p 0 120p @VDD@)
xmux bl0 vdd vdd vdd vdd vdd vdd vdd vdd 0 0 0 0 vdd vdd vdd dl vdd vdd 0 column_mux
xax bl0 wl q 0 sky130_fd_pr__nfet_01v8_lvt w=@AX_W@ l=0.15
xpd q wl 0 0 sky130_fd_pr__nfet_01v8 w=@PD_W@ l=0.15
cbl bl0 0 25f
vdl dl 0 {@VDD@ - @DROP@}
.ic v(bl0)=@VDD@
.control
set num_threads=1
tran 1p 2.2n uic
meas tran lowest min v(bl0) from=100p to=2.2n
let droop_mv = (@VDD@ - lowest) * 1000
echo droop_mv = $&droop_mv
.endc
.end
