# precharge parameters

# Device sizes in um
# The 1 um start pair read 1.008 ns after RC extraction at sf, 1.4 V, -40 C (0.924 ns on the schematic),
# because each pull-up has about 240 ohm of contact and wiring in series, so the pair is 1.2 um
set precharge(pair_w) 1.2
set precharge(pair_l) 0.15
set precharge(equalizer_w) 0.5
set precharge(equalizer_l) 0.15

# Supplies in V and temperatures in C of the specification
set precharge(vdd) {1.4 1.95}
set precharge(temp) {-40 125}
