#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# test_cap_res_benches.sh    cap and res benches on circuits of known answer
# ----------------------------------------------------------------------------
set -eu

source "$(dirname "$0")/bench_harness.sh"
cases=tests/cases/benches
cap=benches/prim_cap.sp
res=benches/prim_res.sp

# ----------------------------------------------------------------------------
# Capacitor array
# ----------------------------------------------------------------------------

# |630 / 600 - 1| x 100 = 5.00 %, the worse group taken in either order
expect_rows "$cap" c_err_pct <<'ROWS'
cap_600_630.spice       5       0.01
cap_630_600.spice       5       0.01
cap_600_600.spice       0       0.01
cap_600_690p1.spice     15.02   0.01
ROWS

# ----------------------------------------------------------------------------
# Resistor array
# ----------------------------------------------------------------------------

# |18.538 / 16.12 - 1| x 100 = |13.702 / 16.12 - 1| x 100 = 15.00 %
expect_rows "$res" r_err_pct <<'ROWS'
res_16k12.spice         0       0.01
res_18k538.spice        15      0.01
res_13k702.spice        15      0.01
ROWS

# ----------------------------------------------------------------------------
# Broken input
# ----------------------------------------------------------------------------

expect_no_figure "$cap" "$cases/no_subcircuit.spice" c_err_pct "ngspice"
expect_no_figure "$res" "$cases/no_subcircuit.spice" r_err_pct "ngspice"

# benches with their print line taken out
expect_silent "$cap" "$cases/cap_600_630.spice" c_err_pct
expect_silent "$res" "$cases/res_18k538.spice"  r_err_pct

# garbled figure lines, read without ngspice
check_unread c_err_pct 'c_err_pct = nan\n'                             unreadable
check_unread c_err_pct 'c_err_pct = \n'                                unreadable
check_unread c_err_pct 'c_err_pct = 5.00e+00,0.00e+00\n'               unreadable
check_unread c_err_pct 'c_err_pct = 5.00e+00\nc_err_pct = 5.00e+00\n'  "more than once"
check_unread c_err_pct 'err_pct = 5.00e+00\n'                          "no line"

# ----------------------------------------------------------------------------
# Verdict
# ----------------------------------------------------------------------------

verdict "cap and res bench checks" "cap and res benches"
