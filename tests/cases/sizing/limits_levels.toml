# hand limits: the gain row held at two input levels, the others at each corner's vcm

kind = "analog"
kit = "sky130"

[[corner]]
name    = "ss_3v0_125"
process = "ss"
vdd     = 3.0
temp    = 125
params  = {cload = 2e-12, vcm = 1.65}

[[corner]]
name    = "ff_3v6_125"
process = "ff"
vdd     = 3.6
temp    = 125
params  = {cload = 2e-12, vcm = 1.65}

[[spec]]
name   = "gain"
figure = "ac.gain_db"
at     = {vcm = [1.3, 2.3]}
min    = 40

[[spec]]
name   = "ugf"
figure = "ac.ugf_mhz"
min    = 10

[[spec]]
name   = "pm"
figure = "ac.pm_deg"
min    = 60

[[spec]]
name   = "idd"
figure = "ac.idd_ua"
max    = 50

[[spec]]
name      = "offset"
figure    = "mc.vos_mv"
max       = 3
corners   = ["ss_3v0_125"]
