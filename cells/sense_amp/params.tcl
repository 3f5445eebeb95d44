# sense_amp parameters
#
# The devices of the amplifier, each {name model W L drain gate source bulk} with W the total width in um
# (the layout folds a wide device into fingers; netgen merges them), and the two storage capacitors
# {name model W L top bottom}. The sizes are those of the best design of the topology study (Sense
# amplifier topology study, the output-offset-storage amplifier); the data-line loads' width is held to
# the droop budget of sizing.tcl. schematic.tcl draws the schematic from this list, and layout.tcl
# places every device of it.
#
# Ports: DL DLB data lines, PREB precharge (low: data lines precharged and equalized, the storage
# capacitors' latch sides held at VDD), SAE sense enable, STB the latch strobe (timed from the far column),
# DOUT the read bit (high when DL is the higher line), VDD, VSS.

set sense(ports) {DL DLB PREB SAE STB DOUT VDD VSS}

# The quenchers, left out of the comparison variant sense_amp_noq
set sense(quenchers) {MQ1 MQ2}

set sense(devices) {
    {MPI_P  pfet_01v8      2    0.15 prebb PREB  VDD  VDD}
    {MPI_N  nfet_01v8      1    0.15 prebb PREB  VSS  VSS}
    {MNO1   pfet_01v8      4    0.15 nor_m SAE   VDD  VDD}
    {MNO2   pfet_01v8      4    0.15 enb   prebb nor_m VDD}
    {MNO3   nfet_01v8      2    0.15 enb   SAE   VSS  VSS}
    {MNO4   nfet_01v8      2    0.15 enb   prebb VSS  VSS}
    {MEN_P  pfet_01v8      2    0.15 en    enb   VDD  VDD}
    {MEN_N  nfet_01v8      1    0.15 en    enb   VSS  VSS}
    {MPD1   pfet_01v8      1    0.15 DL    PREB  VDD  VDD}
    {MPD2   pfet_01v8      1    0.15 DLB   PREB  VDD  VDD}
    {MPDE   pfet_01v8      1    0.15 DL    PREB  DLB  VDD}
    {ML1    pfet_01v8      12   0.15 DL    enb   VDD  VDD}
    {ML2    pfet_01v8      12   0.15 DLB   enb   VDD  VDD}
    {MPR    pfet_01v8_lvt  0.7  0.35 nb    VSS   VDD  VDD}
    {MNB    nfet_01v8      2    1    nb    nb    VSS  VSS}
    {MCNB   nfet_01v8      20   5    VSS   nb    VSS  VSS}
    {MT1    nfet_01v8      16   1    t1s   nb    VSS  VSS}
    {MS1    nfet_01v8      4    0.15 t1    en    t1s  VSS}
    {MI1    nfet_01v8      32   0.5  y     DL    t1   VSS}
    {MI2    nfet_01v8      32   0.5  yb    DLB   t1   VSS}
    {MR1    pfet_01v8_lvt  3.5  0.35 y     VSS   VDD  VDD}
    {MR2    pfet_01v8_lvt  3.5  0.35 yb    VSS   VDD  VDD}
    {MQ1    nfet_01v8      0.42 0.15 y     VDD   yb   VSS}
    {MQ2    nfet_01v8      0.42 0.15 yb    VDD   y    VSS}
    {MT2    nfet_01v8      8    1    t2s   nb    VSS  VSS}
    {MS2    nfet_01v8      4    0.15 t2    en    t2s  VSS}
    {MJ1    nfet_01v8      8    0.5  zb    y     t2   VSS}
    {MJ2    nfet_01v8      8    0.5  z     yb    t2   VSS}
    {MR3    pfet_01v8_lvt  1.75 0.35 z     VSS   VDD  VDD}
    {MR4    pfet_01v8_lvt  1.75 0.35 zb    VSS   VDD  VDD}
    {MRU    pfet_01v8      4    0.15 u     PREB  VDD  VDD}
    {MRUB   pfet_01v8      4    0.15 ub    PREB  VDD  VDD}
    {MLT    nfet_01v8      4    0.15 f     STB   VSS  VSS}
    {MLI1   nfet_01v8      8    0.25 xa    ub    f    VSS}
    {MLI2   nfet_01v8      8    0.25 xb    u     f    VSS}
    {MLN1   nfet_01v8_lvt  2    0.15 qa    qb    xa   VSS}
    {MLN2   nfet_01v8_lvt  2    0.15 qb    qa    xb   VSS}
    {MLP1   pfet_01v8_lvt  2    0.35 qa    qb    VDD  VDD}
    {MLP2   pfet_01v8_lvt  2    0.35 qb    qa    VDD  VDD}
    {MRS1   pfet_01v8      0.42 0.15 qa    STB   VDD  VDD}
    {MRS2   pfet_01v8      0.42 0.15 qb    STB   VDD  VDD}
    {MRS3   pfet_01v8      0.42 0.15 xa    STB   VDD  VDD}
    {MRS4   pfet_01v8      0.42 0.15 xb    STB   VDD  VDD}
    {MIAP   pfet_01v8      2    0.15 qan   qa    VDD  VDD}
    {MIAN   nfet_01v8      0.5  0.15 qan   qa    VSS  VSS}
    {MIBP   pfet_01v8      2    0.15 qbn   qb    VDD  VDD}
    {MIBN   nfet_01v8      0.5  0.15 qbn   qb    VSS  VSS}
    {MO1    pfet_01v8      2    0.15 DOUT  qa    VDD  VDD}
    {MO2    nfet_01v8      2    0.15 DOUT  qbn   VSS  VSS}
    {MO3    pfet_01v8      2    0.15 doutb qb    VDD  VDD}
    {MO4    nfet_01v8      2    0.15 doutb qan   VSS  VSS}
    {MH1    nfet_01v8      0.42 0.5  DOUT  doutb VSS  VSS}
    {MH2    nfet_01v8      0.42 0.5  doutb DOUT  VSS  VSS}
    {MH3    pfet_01v8      0.42 0.5  DOUT  doutb VDD  VDD}
    {MH4    pfet_01v8      0.42 0.5  doutb DOUT  VDD  VDD}
}

# Storage capacitors, top plate (capm) first; the top plate is the latch's floating input, the bottom
# plate (metal3) the second stage's output, which drives its larger capacitance to the substrate
set sense(capacitors) {
    {CC1 cap_mim_m3_1 6.04 8.055 u  z}
    {CC2 cap_mim_m3_1 6.04 8.055 ub zb}
}

# Supplies in V and temperatures in C of the specification
set sense(vdd) {1.4 1.95}
set sense(temp) {-40 125}

# Sizes by device name, for the schematic's parameters
apply {{} {
    global sense
    foreach device [concat $sense(devices) $sense(capacitors)] {
        lassign $device name model width length
        set sense($name,w) $width
        set sense($name,l) $length
    }
}}
