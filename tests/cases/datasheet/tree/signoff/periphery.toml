include = "signoff/periphery.limits.toml"

[library]
cells = ["precharge", "precharge_strap"]

[[bench]]
name = "precharge"
deck = "build/benches/precharge.spice"

# Own rows
[[spec]]
name = "precharge_hand_ratio"
figure = "precharge.precharge_hand_ratio"
cell = "precharge"
min = 0.65
max = 1.35
corners = ["ss"]
reason = "one point is enough for the test"
at = {vdd = 1.4, temp = -40}
