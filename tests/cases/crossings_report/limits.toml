# ----------------------------------------------------------------------------
# limits.toml    rows and corners of the crossings report test
# ----------------------------------------------------------------------------

kind = "analog"
kit  = "ihp-sg13g2"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 3.3
temp    = 27

[[corner]]
name    = "ss_cold"
process = "ss"
vdd     = 3.3
temp    = -40
res     = "wcs"
cap     = "wcs"

[[spec]]
name   = "gain"
figure = "loop.gain_db"
min    = 60
unit   = "dB"

[[spec]]
name   = "level"
figure = "range.level_v"
min    = 2.9
unit   = "V"
at     = {vdd = 3.3}

[[spec]]
name   = "current"
figure = "supply.idd_ua"
max    = 300
unit   = "uA"

[[spec]]
name      = "spread"
figure    = "offset.vos_mv"
max       = 2
unit      = "mV"
samples   = 30
statistic = "sigma"

[[spec]]
name    = "rate"
figure  = "slew.sr_vus"
min     = 5
unit    = "V/us"
stretch = true
