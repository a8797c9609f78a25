include = "signoff/rows.limits.toml"

[[spec]]
name = "code0"
figure = "ac.c0_pf"
min = 35.2
max = 44.8
unit = "pF"
samples = 3

[[spec]]
name = "tilt"
figure = "dc.tilt_pct"
max = -3
unit = "%"
corners = ["slow"]

[[spec]]
name = "start"
figure = "dc.err_mv"
min = -60
max = 60
unit = "mV"

[[spec]]
name = "noise"
figure = "ac.vn_uvrms"
max = 300
unit = "uVrms"
stretch = true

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

[[bench]]
name = "model"
command = "python3 benches/model.py"
cell = ["core"]
