[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 50
unit = "dB"

[[spec]]
name = "window"
figure = "ac.c_pf"
min = 158.4
max = 201.6
unit = "pF"

[[spec]]
name = "offset"
figure = "dc.vos_mv"
max = 60
unit = "mV"
samples = 30
statistic = "sigma"

[[spec]]
name = "agrees"
figure = "model.err_pct"
max = 5
unit = "%"
