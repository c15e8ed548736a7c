# The input pair at 8 units a side, the next count that ABBA over BAAB allows
# above the default 4. No smaller count is legal.

[ota]
pair_units = 8
