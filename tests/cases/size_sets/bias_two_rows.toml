# The bias mirror of multa_ota (MB, M0 and M4 of 5, 10 and 40 units) in two
# rows, the odd MB units at the centres of the rows.

[ota]
bias_rows = 2
