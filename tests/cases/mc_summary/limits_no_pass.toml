# ----------------------------------------------------------------------------
# limits_no_pass.toml  Limits case with no row judging mc.pass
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
name      = "offset"
figure    = "mc.vos_mv"
max       = 3
unit      = "mV"
statistic = "sigma"
samples   = 40
corners   = ["tt_3v0_m40", "tt_3v0_125"]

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
