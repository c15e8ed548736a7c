#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# test_prim_benches.sh    prim benches on circuits of known answer
# ----------------------------------------------------------------------------
set -eu

source "$(dirname "$0")/bench_harness.sh"
cases=tests/cases/benches
pair=benches/prim_pair.sp
mirror=benches/prim_mirror.sp

# ----------------------------------------------------------------------------
# Pair
# ----------------------------------------------------------------------------

# |100 - 102| / ((100 + 102) / 2) x 100 = 2 / 101 x 100 = 1.980 %
expect_rows "$pair" cin_mismatch_pct <<'ROWS'
pair_100_102.spice              1.98    0.01
pair_102_100.spice              1.98    0.01
pair_100_100.spice              0       0.01
pair_100_104p1.spice            4.02    0.01
ROWS

# ----------------------------------------------------------------------------
# Mirror
# ----------------------------------------------------------------------------

# |(2.06 / 1) / (4 / 2) - 1| x 100 = |1.03 - 1| x 100 = 3.00 %, O1 exact
expect_rows "$mirror" ratio_err_pct <<'ROWS'
mirror_o2_high3.spice           3       0.01
mirror_o1_low3_o2_high1.spice   3       0.01
mirror_o1_high1_o2_low3.spice   3       0.01
mirror_exact.spice              0       0.01
mirror_o2_low1p01.spice         1.01    0.01
ROWS

# ----------------------------------------------------------------------------
# Broken input
# ----------------------------------------------------------------------------

expect_no_figure "$pair"   "$cases/no_subcircuit.spice" cin_mismatch_pct "ngspice"
expect_no_figure "$mirror" "$cases/no_subcircuit.spice" ratio_err_pct    "ngspice"

# benches with their print line taken out
expect_silent "$pair"   "$cases/pair_100_102.spice"    cin_mismatch_pct
expect_silent "$mirror" "$cases/mirror_o2_high3.spice" ratio_err_pct

# garbled figure lines, read without ngspice
check_unread cin_mismatch_pct 'cin_mismatch_pct = nan\n'                                    unreadable
check_unread cin_mismatch_pct 'cin_mismatch_pct = inf\n'                                    unreadable
check_unread cin_mismatch_pct 'cin_mismatch_pct = \n'                                       unreadable
check_unread cin_mismatch_pct 'cin_mismatch_pct = 1.98 2.01\n'                              unreadable
check_unread cin_mismatch_pct 'cin_mismatch_pct = 1.98e+00,0.00e+00\n'                      unreadable
check_unread cin_mismatch_pct 'cin_mismatch_pct = 1.98e+00\ncin_mismatch_pct = 1.98e+00\n'  "more than once"
check_unread cin_mismatch_pct 'mismatch = 1.98e+00\n'                                       "no line"

# ----------------------------------------------------------------------------
# Verdict
# ----------------------------------------------------------------------------

verdict "prim bench checks" "prim benches"
