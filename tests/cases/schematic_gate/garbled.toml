include = "signoff/bitcell.limits.toml"

[[bench]]
name = "butterfly
deck = "benches/butterfly.sp"
