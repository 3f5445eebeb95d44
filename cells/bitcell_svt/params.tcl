# bitcell_svt parameters: the dual-threshold cell's sizes with standard-Vt access

source [file join [file dirname [info script]] .. bitcell_dvt params.tcl]
set param(ax_model) nfet_01v8
