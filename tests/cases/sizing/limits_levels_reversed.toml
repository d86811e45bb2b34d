# hand limits: the higher supply first and the gain levels falling

kind = "analog"
kit = "sky130"

[[corner]]
name    = "ff_3v6_125"
process = "ff"
vdd     = 3.6
temp    = 125
params  = {cload = 2e-12, vcm = 1.65}

[[corner]]
name    = "ss_3v0_125"
process = "ss"
vdd     = 3.0
temp    = 125
params  = {cload = 2e-12, vcm = 1.65}

[[spec]]
name   = "gain"
figure = "ac.gain_db"
at     = {vcm = [2.3, 1.3]}
min    = 40
