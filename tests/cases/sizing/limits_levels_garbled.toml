# hand limits: rows held at input levels that the sizing cannot read

kind = "analog"
kit = "sky130"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 3.3
temp    = 27
params  = {cload = 2e-12, vcm = 1.65}

[[spec]]
name   = "pm"
figure = "ac.pm_deg"
at     = {vcm = []}
min    = 60

[[spec]]
name   = "idd"
figure = "ac.idd_ua"
at     = {vcm = ["high"]}
max    = 50

[[spec]]
name   = "ugf"
figure = "ac.ugf_mhz"
at     = {temp = [-40, 125]}
min    = 10

[[spec]]
name   = "gain"
figure = "ac.gain_db"
min    = 40
