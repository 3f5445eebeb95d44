# Bitcell configuration with only the butterfly bench written
include = "signoff/bitcell.limits.toml"

[[bench]]
name = "butterfly"
deck = "benches/butterfly.sp"
