# Bitcell configuration with every DC bench of a binding row
include = ["signoff/bitcell.limits.toml"]

[library]
cells = [
    "bitcell_dvt",  # the cell under test
    "bitcell_svt",
    "bitcell_strap",
]
layout = ""
schematic = "cells/{cell}/{cell}.spice"
tap = "bitcell_strap"

[[bench]]
name = "butterfly"
deck = "benches/butterfly.sp"

[[bench]]
name = 'write_trip'
deck = "benches/write_trip.sp"
as_printed = ["trip_mv"]

[[bench]]
name = "read_current"
deck = "benches/read_current.sp"
about = """
read current of both cells,
low-Vt and standard-Vt access"""

[[bench]]
name = "leakage"
deck = "benches/leakage.sp"
params = {wl = 0.0, note = "standby, both states"}
