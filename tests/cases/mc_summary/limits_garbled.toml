# ----------------------------------------------------------------------------
# limits_garbled.toml  Limits case that is no TOML
# ----------------------------------------------------------------------------

[[spec]]
name   = "offset"
figure = "mc.vos_mv"
max    = 3 mV
