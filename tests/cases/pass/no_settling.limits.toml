# ----------------------------------------------------------------------------
# no_settling.limits.toml  Pass rows of aartil_ota without the settling row
# ----------------------------------------------------------------------------

kind = "analog"
kit = "sky130"

[[spec]]
name   = "gain"
figure = "ac.gain_db"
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
name   = "idd"
figure = "ac.idd_ua"
max    = 50
unit   = "uA"
