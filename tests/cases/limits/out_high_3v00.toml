# ----------------------------------------------------------------------------
# out_high_3v00.toml    afe.limits.toml with one row tightened
# ----------------------------------------------------------------------------
# A copy of signoff/afe.limits.toml with the highest output level at least 3.00 V, not 2.95 V.

kind = "analog"
kit  = "ihp-sg13g2"

# ---------------------------------------------------------------- corners ---
# Supply 3.0 V to 3.6 V, temperature -40 C to 125 C.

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
res     = "wcs"
cap     = "wcs"

[[corner]]
name    = "ss_cold"
process = "ss"
vdd     = 3.3
temp    = -40
res     = "wcs"
cap     = "wcs"

[[corner]]
name    = "ff_cold_high"
process = "ff"
vdd     = 3.6
temp    = -40
res     = "bcs"
cap     = "bcs"

[[corner]]
name    = "ff_hot_high"
process = "ff"
vdd     = 3.6
temp    = 125
res     = "bcs"
cap     = "bcs"

[[corner]]
name    = "sf"
process = "sf"
vdd     = 3.3
temp    = 27

[[corner]]
name    = "fs"
process = "fs"
vdd     = 3.3
temp    = 27

# ----------------------------------------------------------- binding rows ---

[[spec]]
name   = "dc_gain"
figure = "loop.dc_gain_db"
min    = 66
unit   = "dB"
about  = "DC loop gain of the unity-gain buffer, 2 pF load"

[[spec]]
name   = "ugf"
figure = "loop.ugf_mhz"
min    = 8
unit   = "MHz"
about  = "unity-gain frequency of the loop gain, 2 pF load"

[[spec]]
name   = "phase_margin"
figure = "loop.pm_deg"
min    = 55
unit   = "deg"
about  = "phase margin at unity gain, 2 pF load"

[[spec]]
name   = "out_low"
figure = "range.out_low_v"
max    = 0.35
unit   = "V"
about  = "lowest output level with gain within 6 dB of its mid-rail value"
at     = {vdd = 3.3}

[[spec]]
name   = "out_high"
figure = "range.out_high_v"
min    = 3.00
unit   = "V"
about  = "highest output level with gain within 6 dB of its mid-rail value"
at     = {vdd = 3.3}

[[spec]]
name      = "offset_sigma"
figure    = "offset.vos_mv"
max       = 2
unit      = "mV"
about     = "input offset, standard deviation over fixed-seed mismatch samples"
samples   = 30
statistic = "sigma"

[[spec]]
name   = "supply_current"
figure = "supply.idd_ua"
max    = 300
unit   = "uA"
about  = "total current from VDD, reference and bias outputs included"

[[spec]]
name   = "startup_fast"
figure = "startup.iref_fast_ua"
min    = 5
unit   = "uA"
about  = "reference current 20 us after a 1 us supply ramp ends"

[[spec]]
name   = "startup_mid"
figure = "startup.iref_mid_ua"
min    = 5
unit   = "uA"
about  = "reference current 20 us after a 100 us supply ramp ends"

[[spec]]
name   = "startup_slow"
figure = "startup.iref_slow_ua"
min    = 5
unit   = "uA"
about  = "reference current 20 us after a 10 ms supply ramp ends"

[[spec]]
name   = "startup_held"
figure = "startup.iref_held_ua"
min    = 5
unit   = "uA"
about  = "reference current 20 us after release from its zero state held at full supply"

# ----------------------------------------------------------- stretch rows ---

[[spec]]
name    = "slew_rise"
figure  = "slew.sr_rise_vus"
min     = 5
unit    = "V/us"
about   = "rising slew rate, 10% to 90% of a 2 V output step"
stretch = true

[[spec]]
name    = "slew_fall"
figure  = "slew.sr_fall_vus"
min     = 5
unit    = "V/us"
about   = "falling slew rate, 10% to 90% of a 2 V output step"
stretch = true

[[spec]]
name    = "psrr_vdd"
figure  = "psrr.vdd_10k_db"
min     = 60
unit    = "dB"
about   = "rejection of VDD ripple at 10 kHz"
stretch = true

[[spec]]
name    = "psrr_vss"
figure  = "psrr.vss_10k_db"
min     = 60
unit    = "dB"
about   = "rejection of VSS ripple at 10 kHz"
stretch = true

[[spec]]
name    = "thd"
figure  = "thd.thd_db"
max     = -70
unit    = "dB"
about   = "THD at 2 Vpp output, inverting gain of 2"
stretch = true

[[spec]]
name    = "area"
figure  = "multa_afe.area_um2"
max     = 30000
unit    = "um2"
about   = "area of the OTA with reference and mirror tree"
stretch = true
