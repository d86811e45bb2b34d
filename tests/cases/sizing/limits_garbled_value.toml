# limits with a letter O in a bound
[[corner]]
name    = "tt"
process = "tt"
vdd     = 3.3
temp    = 27
params  = {cload = 1e-12, vcm = 1.65}

[[spec]]
name   = "gain"
figure = "ac.gain_db"
min    = 4O
