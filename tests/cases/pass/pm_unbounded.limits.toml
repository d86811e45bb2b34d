# ----------------------------------------------------------------------------
# pm_unbounded.limits.toml  Pass rows of aartil_ota, pm without a bound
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
unit   = "deg"

[[spec]]
name   = "idd"
figure = "ac.idd_ua"
max    = 50
unit   = "uA"

[[spec]]
name   = "settling"
figure = "large.settle_ns"
max    = 500
unit   = "ns"
