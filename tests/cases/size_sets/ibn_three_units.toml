# The IBN mirror of the schematic, 3, 3 and 3 units in two rows.

[bias]
sink_units = 3
sink_rows  = 2
