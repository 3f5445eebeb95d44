# Test input: a sense_amp parameter file with a width that is not a number
set sense(devices) {
    {MI1    nfet_01v8      3x2  0.5  y     DL    t1   VSS}
}
set sense(capacitors) {}
