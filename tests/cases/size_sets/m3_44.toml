# M3 at 44 units, which the OTA draws as two PMOS rows of 22.

[ota]
driver_units = 44
