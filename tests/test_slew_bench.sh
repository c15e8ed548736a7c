#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# test_slew_bench.sh    slew bench on stages of known slew rate
# ----------------------------------------------------------------------------
set -eu

source "$(dirname "$0")/bench_harness.sh"
cases=tests/cases/afe_benches
slew=benches/slew.sp
ota_slew=benches/ota_slew.sp

# ----------------------------------------------------------------------------
# Rates
# ----------------------------------------------------------------------------

# hand figures in each file, within 0.01 V/us
expect_rows "$slew" sr_rise_vus sr_fall_vus <<'ROWS'
#                               sr_rise_vus     sr_fall_vus
slew_rise_4p9_fall_5p1.spice    4.900   0.01    5.100   0.01
slew_rise_5p1_fall_4p9.spice    5.100   0.01    4.900   0.01
slew_rise_10_fall_3.spice       10.000  0.01    3.000   0.01
ROWS

# the same stage on the ports of the bare OTA
expect_rows "$ota_slew" sr_rise_vus sr_fall_vus <<'ROWS'
ota_slew_rise_10_fall_3.spice   10.000  0.01    3.000   0.01
ROWS

# Levels written for 3.3 V alone miss a crossing at 3.0 V and 3.6 V. The
# resistors' current moves the figures by 0.004 V/us between supplies, which
# this tolerance resolves.
expect "$slew" slew_rise_10_fall_3.spice sr_rise_vus 9.99625  0.0005 3.0
expect "$slew" slew_rise_10_fall_3.spice sr_fall_vus 3.00374  0.0005 3.0
expect "$slew" slew_rise_10_fall_3.spice sr_rise_vus 10.00375 0.0005 3.6
expect "$slew" slew_rise_10_fall_3.spice sr_fall_vus 2.99624  0.0005 3.6

# ----------------------------------------------------------------------------
# Missed crossings
# ----------------------------------------------------------------------------

reason='^slew: the output does not cross .* V in its window'
expect_void "$slew" slew_clipped_2p40.spice "$reason" sr_rise_vus sr_fall_vus
expect_void "$slew" slew_fall_0p5.spice     "$reason" sr_rise_vus sr_fall_vus

# ----------------------------------------------------------------------------
# Broken input
# ----------------------------------------------------------------------------

expect_no_figure "$slew" "$cases/no_subcircuit.spice" sr_rise_vus "ngspice"
expect_no_figure "$ota_slew" "$cases/no_subcircuit.spice" sr_rise_vus "ngspice"
expect_silent    "$ota_slew" "$cases/ota_slew_rise_10_fall_3.spice" sr_fall_vus
expect_silent    "$slew" "$cases/slew_rise_10_fall_3.spice" sr_rise_vus
expect_silent    "$slew" "$cases/slew_rise_10_fall_3.spice" sr_fall_vus

check_unread sr_rise_vus 'sr_rise_vus = nan\n'                          unreadable
check_unread sr_fall_vus 'sr_fall_vus = 5.1 4.9\n'                      unreadable
check_unread sr_fall_vus 'sr_fall_vus = 5.1e+00\nsr_fall_vus = 4.9e+00\n' "more than once"

# ----------------------------------------------------------------------------
# Verdict
# ----------------------------------------------------------------------------

verdict "slew bench checks" "slew bench"
