# ----------------------------------------------------------------------------
# hand.toml    Magic's extraction of the hand calculation's track
# ----------------------------------------------------------------------------
# Read by signoff extract alone, which needs no bench or row.

kind = "analog"
kit  = "ihp-sg13g2"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 3.3
temp    = 27

[[corner]]
name    = "ss_hot_low"
process = "ss"
vdd     = 3.0
temp    = 125

[[corner]]
name    = "ff_cold_high"
process = "ff"
vdd     = 3.6
temp    = -40

[library]
cells     = ["hand_m3"]
layout    = "build/pex/hand/{cell}.gds"
schematic = "tests/cases/pex_hand/{cell}.spice"
