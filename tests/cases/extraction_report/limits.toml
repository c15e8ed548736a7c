# ----------------------------------------------------------------------------
# limits.toml    rows of the extraction report cases
# ----------------------------------------------------------------------------

[[spec]]
name   = "gain"
figure = "loop.gain_db"
min    = 60
unit   = "dB"

[[spec]]
name   = "current"
figure = "supply.idd_ua"
max    = 300
unit   = "uA"

[[spec]]
name      = "offset"
figure    = "offset.vos_mv"
max       = 2
unit      = "mV"
samples   = 30
statistic = "sigma"

[[spec]]
name    = "area"
figure  = "cell.area_um2"
max     = 100
stretch = true
