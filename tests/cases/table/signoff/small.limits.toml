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
