# Scratch configuration whose run "signoff sim signoff/demo.toml dc bad --schematic --samples 0" (signoff 1.6c) wrote tests/fixtures/schematic_gate/signoff_sim_table.md
kind = "analog"
kit = "sky130"
[library]
cells = ["inv"]
layout = ""
schematic = "cells/{cell}.spice"
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27
[[corner]]
name = "ss"
process = "ss"
vdd = 1.8
temp = 27
[[corner]]
name = "ff"
process = "ff"
vdd = 1.8
temp = 27
[[bench]]
name = "dc"
deck = "benches/dc.sp"
[[spec]]
name = "out_high"
figure = "dc.vy_mv"
cell = "inv"
unit = "mV"
about = "output | high level"
min = 1700
[[spec]]
name = "out_low"
figure = "dc.vy_mv"
cell = "inv"
unit = "mV"
min = 1900
[[spec]]
name = "out_band"
figure = "dc.vy_mv"
unit = "mV"
min = 1000
max = 2000
[[spec]]
name = "out_stretch"
figure = "dc.vy_mv"
unit = "mV"
stretch = true
min = 1900
[[spec]]
name = "other"
figure = "nobench.x_mv"
unit = "mV"
min = 1
[[bench]]
name = "bad"
deck = "benches/bad.sp"
[[spec]]
name = "bad_row"
figure = "bad.x_mv"
unit = "mV"
about = "a bench that prints nothing"
min = 1
at = {vdd = [1.4, 1.8], temp = [-40, 125]}
[[spec]]
name = "at_row"
figure = "dc.vy_mv"
unit = "mV"
max = 1500
at = {vdd = [1.4, 1.95], temp = [-40, 125]}
