# Test input: a sense_amp parameter file with a length of 0
set sense(devices) {
    {MI1    nfet_01v8      32   0    y     DL    t1   VSS}
}
set sense(capacitors) {}
