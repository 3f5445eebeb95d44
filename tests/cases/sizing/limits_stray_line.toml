# Limits file with a line that has no key
kind = "analog"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "read_snm"
min = 100
at = {vdd = 1.4, temp = 27}
this line has no key
