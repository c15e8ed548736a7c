# Cc at 12 units.

[ota]
miller_units = 12
