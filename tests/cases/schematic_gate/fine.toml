# Limits with more digits than the table prints
[[bench]]
name = "dc"
deck = "benches/dc.sp"

[[spec]]
name = "fine_met"
figure = "dc.vy_mv"
unit = "mV"
min = 100.014

[[spec]]
name = "fine_missed"
figure = "dc.vy_mv"
unit = "mV"
min = 100.006
