# hand limits: the five sized rows, one row with both bounds and one with none

kind = "analog"
kit  = "sky130"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 3.3
temp    = 27
params  = {cload = 1e-12, vcm = 1.65}

[[corner]]
name    = "tt_3v0_m40"
process = "tt"
vdd     = 3.0
temp    = -40
params  = {cload = 2e-12, vcm = 1.65}

[[corner]]
name    = "tt_3v0_125"
process = "tt"
vdd     = 3.0
temp    = 125
params  = {cload = 2e-12, vcm = 1.65}

[[corner]]
name    = "ss_3v0_m40"
process = "ss"
vdd     = 3.0
temp    = -40
params  = {cload = 2e-12, vcm = 1.65}

[[corner]]
name    = "ss_3v0_125"
process = "ss"
vdd     = 3.0
temp    = 125
params  = {cload = 2e-12, vcm = 1.65}

[[corner]]
name    = "sf_3v0_125"
process = "sf"
vdd     = 3.0
temp    = 125
params  = {cload = 2e-12, vcm = 1.65}

[[corner]]
name    = "ff_3v6_125"
process = "ff"
vdd     = 3.6
temp    = 125
params  = {cload = 2e-12, vcm = 1.65}

[[corner]]
name    = "fs_3v6_m40"
process = "fs"
vdd     = 3.6
temp    = -40
params  = {cload = 2e-12, vcm = 1.65}

[[spec]]
name   = "gain"
figure = "ac.gain_db"
at     = {vcm = [1.3, 1.65, 2.3], cload = ["1p", "4p"]}
min    = 40
unit   = "dB"

[[spec]]
name   = "ugf"
figure = "ac.ugf_mhz"
min    = 10
unit   = "MHz"

[[spec]]
name   = "pm"
figure = "ac.pm_deg"
min    = 60
unit   = "deg"

[[spec]]
name      = "offset"
figure    = "mc.vos_mv"
max       = 3
unit      = "mV"
corners   = ["tt_3v0_m40", "tt_3v0_125"]

[[spec]]
name   = "idd"
figure = "ac.idd_ua"
max    = 50
unit   = "uA"

[[spec]]
name   = "both"
figure = "ac.both"
min    = 1
max    = 2

[[spec]]
name   = "unbounded"
figure = "ac.unbounded"
