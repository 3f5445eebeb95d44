# Test input: signoff/periphery.limits.toml with the sense_droop row left out
# Bitline periphery: precharge and equalizer, column mux, current-mode sense amplifier
kind = "analog"
kit = "sky130"

# Process corners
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

[[corner]]
name = "sf"
process = "sf"
vdd = 1.8
temp = 27

[[corner]]
name = "fs"
process = "fs"
vdd = 1.8
temp = 27

# Binding rows
[[spec]]
name = "precharge_ns"
figure = "precharge.precharge_ns"
cell = "precharge"
unit = "ns"
about = "PREB falling (50 %) until both bitlines are within 50 mV of VDD and within 10 mV of each other, from a full split, 25 fF on each bitline"
max = 1.0
at = {vdd = [1.4, 1.95], temp = [-40, 125]}

[[spec]]
name = "mux_ron"
figure = "column_mux.ron_kohm"
cell = "column_mux"
unit = "kohm"
about = "largest resistance of a selected bitline-to-data-line path, at line levels of 0.1 V and of VDD less 0.1 V"
max = 5.0
at = {vdd = [1.4, 1.95], temp = [-40, 125]}

[[spec]]
name = "mux_leakage"
figure = "column_mux.leak_na"
cell = "column_mux"
unit = "nA"
about = "current into a data line at VDD from the three unselected columns, their bitlines at VSS"
max = 200
at = {vdd = [1.4, 1.95], temp = [-40, 125]}

[[spec]]
name = "sense_delay"
figure = "sense.sense_ns"
cell = "sense_amp"
unit = "ns"
about = "a 10 uA input difference applied in either sense, SAE already high, until DOUT crosses half VDD, 25 fF on each input line"
max = 1.0
at = {vdd = [1.4, 1.95], temp = [-40, 125]}


[[spec]]
name = "sense_mismatch"
figure = "sense_mc.errors"
cell = "sense_amp"
about = "wrong reads of a 10 uA input difference in either sense, DOUT sampled 1.0 ns after the difference is applied"
max = 0
samples = 40
corners = ["tt"]
reason = "mismatch is sampled at the typical corner"
at = {vdd = 1.4, temp = [-40, 125]}

[[spec]]
name = "quench_ringing"
figure = "quench.turns"
cell = "sense_amp"
about = "turning points of at least 10 mV in the differential output in the 2 ns after the input current stops with SAE still high"
max = 1
at = {vdd = [1.4, 1.95], temp = [-40, 125]}

# Stretch rows
[[spec]]
name = "quench_saving"
figure = "quench.saving_pct"
cell = "sense_amp"
unit = "%"
about = "supply charge saved by the quenchers in the same 2 ns, against the same amplifier without them"
stretch = true
min = 1.42
at = {vdd = [1.4, 1.95], temp = [-40, 125]}
