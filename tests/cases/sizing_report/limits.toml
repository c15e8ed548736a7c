# ----------------------------------------------------------------------------
# limits.toml    rows of the sizing report cases
# ----------------------------------------------------------------------------

[[spec]]
name   = "ugf"
figure = "loop.ugf_mhz"
min    = 8
unit   = "MHz"

[[spec]]
name   = "out_high"
figure = "range.out_high_v"
min    = 2.95
unit   = "V"

[[spec]]
name   = "supply_current"
figure = "supply.idd_ua"
max    = 300
unit   = "uA"

[[spec]]
name   = "startup_fast"
figure = "startup.iref_fast_ua"
min    = 5
unit   = "uA"

[[spec]]
name   = "phase_margin"
figure = "loop.pm_deg"
min    = 55
unit   = "deg"
