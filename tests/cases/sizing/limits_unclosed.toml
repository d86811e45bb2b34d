# limits with an array left open inside the inline table of a row
[[corner]]
name    = "tt"
process = "tt"
vdd     = 3.3
temp    = 27
params  = {cload = 1e-12, vcm = 1.65}

[[spec]]
name   = "gain"
figure = "ac.gain_db"
at     = {vcm = [1.3, 1.65}
min    = 40
