# ----------------------------------------------------------------------------
# limits.toml    rows of the datasheet table cases
# ----------------------------------------------------------------------------

[[corner]]
name    = "tt"
process = "tt"
vdd     = 3.3
temp    = 27

[[corner]]
name    = "ss"
process = "ss"
vdd     = 3.0
temp    = 125

[[corner]]
name    = "ff"
process = "ff"
vdd     = 3.6
temp    = -40

[[spec]]
name   = "gain"
figure = "loop.gain_db"
min    = 60
unit   = "dB"
about  = "loop gain"

[[spec]]
name   = "level"
figure = "range.level_v"
max    = 0.35
unit   = "V"
about  = "lowest output level"
at     = {vdd = 3.3}

[[spec]]
name      = "offset"
figure    = "offset.vos_mv"
max       = 2
unit      = "mV"
about     = "offset sigma"
samples   = 30
statistic = "sigma"

[[spec]]
name    = "slew"
figure  = "slew.sr_vus"
min     = 5
unit    = "V/us"
about   = "slew rate"
stretch = true

[[spec]]
name    = "area"
figure  = "cell.area_um2"
max     = 30000
unit    = "um2"
about   = "area"
stretch = true
