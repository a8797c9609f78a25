include = "signoff/small.limits.toml"

[[spec]]
name = "leak"
figure = "dc.leak_na"
max = 4
unit = "nA"

[[cell]]
name = "core"
layout = "build/core.gds"
schematic = "build/core.spice"

[[bench]]
name = "ac"
deck = "benches/ac.sp"

[[bench]]
name = "dc"
deck = "benches/dc.sp"
