# M3 at 32 units in one row, fewer than the kit's 36.

[ota]
driver_units = 32
