# Limits file with corners and no rows
kind = "analog"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27
