# bitcell_dvt parameters

# Device sizes in um, written by sizing.tcl
set param(pd_w) 0.65
set param(pd_l) 0.15
set param(pu_w) 0.42
set param(pu_l) 0.15
set param(ax_w) 0.42
set param(ax_l) 0.15

# Device models
set param(pd_model) nfet_01v8
set param(pu_model) pfet_01v8
set param(ax_model) nfet_01v8_lvt

# Supplies in V and temperatures in C of the specification
set param(vdd) {1.4 1.6 1.8 1.95}
set param(temp) {-40 27 125}
