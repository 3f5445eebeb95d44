# Made-up periphery limits for the datasheet tests
kind = "analog"
kit = "sky130"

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

[[spec]]
name = "precharge_ns"
figure = "precharge.precharge_ns"
cell = "precharge"
unit = "ns"
max = 1.0
at = {vdd = [1.4, 1.95], temp = -40}

[[spec]]
name = "mux_ron"
figure = "column_mux.ron_kohm"
cell = "column_mux"
unit = "kohm"
max = 5.0
at = {vdd = [1.4, 1.95], temp = -40}

[[spec]]
name = "sense_mismatch"
figure = "sense_mc.errors"
cell = "sense_amp"
max = 0
samples = 40
corners = ["tt"]
reason = "mismatch is sampled at the typical corner"
at = {vdd = 1.4, temp = -40}

[[spec]]
name = "quench_saving"
figure = "quench.saving_pct"
cell = "sense_amp"
unit = "%"
stretch = true
min = 1.42
at = {vdd = [1.4, 1.95], temp = -40}
