# M3 at 32 units in one row, fewer than the default 36.

[ota]
driver_units = 32
