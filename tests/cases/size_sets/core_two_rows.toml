# The core of the reference (10, 40 and 1 units) and the IBN mirror (2, 2
# and 2 units) in two rows.

[bias]
core_rows = 2
sink_rows = 2
