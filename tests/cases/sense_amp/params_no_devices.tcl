# Test input: a sense_amp parameter file with its ports and capacitors but no devices
set sense(ports) {DL DLB PREB SAE STB DOUT VDD VSS}
set sense(capacitors) {
    {CC1 cap_mim_m3_1 6.04 8.055 u  z}
    {CC2 cap_mim_m3_1 6.04 8.055 ub zb}
}
