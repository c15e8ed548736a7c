#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# test_psrr_bench.sh    psrr and cmrr benches on circuits of known answer
# ----------------------------------------------------------------------------
set -eu

source "$(dirname "$0")/bench_harness.sh"
cases=tests/cases/afe_benches
psrr=benches/psrr.sp
cmrr=benches/cmrr.sp

# ----------------------------------------------------------------------------
# Supply rejection
# ----------------------------------------------------------------------------

# hand figures in each file; VDD and VSS unequal in both orders, and each
# just under and just over the 60 dB limit
expect_rows "$psrr" vdd_10k_db vss_10k_db <<'ROWS'
#                           vdd_10k_db      vss_10k_db
psrr_vdd_59p9.spice         59.897  0.01    66.022  0.01
psrr_vdd_60p1.spice         60.106  0.01    53.980  0.01
psrr_vss_59p9.spice         72.042  0.01    59.897  0.01
psrr_vss_60p1.spice         47.960  0.01    60.106  0.01
# OUT resting 98 mV from mid-rail, inside the 100 mV the bench accepts
psrr_off_mid_0p098.spice    59.897  0.01    66.022  0.01
ROWS

# an output without ripple voids its figure, with the reason
expect_void "$psrr" psrr_vdd_none.spice '^psrr: the output carries no VDD ripple' vdd_10k_db
expect_void "$psrr" psrr_vss_none.spice '^psrr: the output carries no VSS ripple' vss_10k_db

# OUT resting more than 100 mV above or below mid-rail voids both figures
reason='^psrr: OUT rests more than 100 mV from mid-rail'
expect_void "$psrr" psrr_off_mid_0p102.spice       "$reason" vdd_10k_db vss_10k_db
expect_void "$psrr" psrr_off_mid_minus_0p102.spice "$reason" vdd_10k_db vss_10k_db

# ----------------------------------------------------------------------------
# Common-mode rejection
# ----------------------------------------------------------------------------

# a pole on either gain moves cmrr_10k_db away from cmrr_dc_db by 20.04 dB,
# up for the common-mode gain and down for the differential gain
expect_rows "$cmrr" cmrr_dc_db cmrr_10k_db <<'ROWS'
#                           cmrr_dc_db      cmrr_10k_db
cmrr_flat.spice             93.980  0.01    93.980  0.01
cmrr_cm_pole.spice          80.000  0.01    100.043 0.01
cmrr_ad_pole.spice          100.000 0.01    79.957  0.01
# just inside the floor of 1e-10 Ad, 200 dB
cmrr_199db.spice            199.018 0.01    199.016 0.01
ROWS

# a common-mode gain under the floor voids both figures, with the reason
reason='^cmrr: the common-mode gain lies under'
expect_void "$cmrr" cmrr_201db.spice     "$reason" cmrr_dc_db cmrr_10k_db
expect_void "$cmrr" cmrr_no_common.spice "$reason" cmrr_dc_db cmrr_10k_db

# ----------------------------------------------------------------------------
# Broken input
# ----------------------------------------------------------------------------

expect_no_figure "$psrr" "$cases/no_subcircuit.spice" vdd_10k_db "ngspice"
expect_no_figure "$psrr" "$cases/no_subcircuit.spice" vss_10k_db "ngspice"
expect_no_figure "$cmrr" "$cases/no_subcircuit.spice" cmrr_dc_db "ngspice"
expect_no_figure "$cmrr" "$cases/no_subcircuit.spice" cmrr_10k_db "ngspice"

# benches with their print lines taken out
expect_silent "$psrr" "$cases/psrr_vdd_59p9.spice" vdd_10k_db
expect_silent "$psrr" "$cases/psrr_vdd_59p9.spice" vss_10k_db
expect_silent "$cmrr" "$cases/cmrr_cm_pole.spice"  cmrr_dc_db
expect_silent "$cmrr" "$cases/cmrr_cm_pole.spice"  cmrr_10k_db

# garbled figure lines, read without ngspice
check_unread vss_10k_db 'vss_10k_db = inf\n'                          unreadable
check_unread cmrr_dc_db 'cmrr_dc_db = 9.4e+01,0.0e+00\n'              unreadable
check_unread cmrr_dc_db 'cmrr_dc_db = 9.4e+01\ncmrr_dc_db = 9.4e+01\n' "more than once"

# ----------------------------------------------------------------------------
# Verdict
# ----------------------------------------------------------------------------

verdict "psrr and cmrr bench checks" "psrr and cmrr benches"
