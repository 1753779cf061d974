include = "signoff/primitives.limits.toml"

[library]
cells = ["pair_pmos", "pair_nmos"]
layout = "build/gds/{cell}.gds"
schematic = "build/schematics/{cell}.spice"

[[bench]]
name = "pair"
deck = "benches/pair.spice"
