# The core of the reference (10, 40 and 1 units) in two rows, and the IBN
# mirror in two rows at 2, 2 and 2 units, an even count.

[bias]
core_rows  = 2
sink_units = 2
sink_rows  = 2
