# ----------------------------------------------------------------------------
# limits.toml    rows of the offset spread report test
# ----------------------------------------------------------------------------

kind = "analog"
kit  = "ihp-sg13g2"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 3.3
temp    = 27

[[spec]]
name   = "gain"
figure = "loop.gain_db"
min    = 60
unit   = "dB"

[[spec]]
name      = "spread"
figure    = "offset.vos_mv"
max       = 2
unit      = "mV"
samples   = 30
statistic = "sigma"
