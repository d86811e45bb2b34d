# limits whose corner has no vdd
[[corner]]
name    = "tt"
process = "tt"
temp    = 27
params  = {cload = 1e-12, vcm = 1.65}

[[spec]]
name   = "gain"
figure = "ac.gain_db"
min    = 40
