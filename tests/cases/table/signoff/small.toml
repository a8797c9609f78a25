include = "signoff/small.limits.toml"

[[spec]]
name = "leak"
figure = "dc.leak_na"
max = 4
unit = "nA"
