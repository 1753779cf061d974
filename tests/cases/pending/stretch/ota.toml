include = "tests/cases/pending/stretch/ota.limits.toml"

[library]
cells = ["ota"]
layout = ""
schematic = "build/schematics/{cell}.spice"

[[bench]]
name = "op"
deck = "benches/ota_op.spice"

[[bench]]
name = "ac"
deck = "benches/ota_ac.spice"

[[bench]]
name = "noise"
deck = "benches/ota_noise.spice"
