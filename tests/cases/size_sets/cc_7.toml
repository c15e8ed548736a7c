# Cc at 7 units, an odd count.

[ota]
miller_units = 7
