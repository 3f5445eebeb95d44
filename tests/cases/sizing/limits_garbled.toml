# Limits file with a line that is not TOML
kind = "analog"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "read_snm"
min = 100
at = {vdd = [1.4, 1.6, temp = [-40, 27, 125]}
