# Test input: a sense_amp parameter file whose input device has lost its bulk
set sense(devices) {
    {MI1    nfet_01v8      32   0.5  y     DL    t1}
}
set sense(capacitors) {}
