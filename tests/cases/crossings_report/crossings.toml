# ----------------------------------------------------------------------------
# crossings.toml    two crossings of the report test
# ----------------------------------------------------------------------------

[[corner]]
name    = "cold"
process = "ss"
vdd     = 3.0
temp    = -40
res     = "wcs"
cap     = "wcs"

[[corner]]
name    = "hot"
process = "ff"
vdd     = 3.3
temp    = 125
res     = "wcs"
cap     = "wcs"
