# limits with a corner and no row
[[corner]]
name    = "tt"
process = "tt"
vdd     = 3.3
temp    = 27
params  = {cload = 1e-12, vcm = 1.65}
