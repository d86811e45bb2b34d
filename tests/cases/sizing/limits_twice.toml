# limits with the min of gain twice
[[corner]]
name    = "tt"
process = "tt"
vdd     = 3.3
temp    = 27
params  = {cload = 1e-12, vcm = 1.65}

[[spec]]
name   = "gain"
figure = "ac.gain_db"
min    = 40
min    = 45
