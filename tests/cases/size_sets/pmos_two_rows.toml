# The PMOS mirrors in two rows: the load of multa_ota (2 and 2 units) and the
# mirror tree of multa_bias (six devices of 2 units).

[ota]
load_rows = 2

[bias]
mirror_rows = 2
