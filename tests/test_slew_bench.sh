#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# test_slew_bench.sh    slew bench on stages of known slew rate
# ----------------------------------------------------------------------------
set -eu

cd "$(dirname "$0")/.."
[ -f tests/bench_harness.sh ] || { echo "FAIL: tests/bench_harness.sh is missing" >&2; exit 1; }
source tests/bench_harness.sh
cases=tests/cases/afe_benches
slew=benches/slew.sp

# BENCH on REFERENCE at the supply VDD must give NAME within TOLERANCE of
# WANT. The harness runs every deck at 3.3 V, so this runs its own, once for
# every figure asked of the pair.
expect_at_supply() {
    local bench=$1 reference=$2 vdd=$3 name=$4 want=$5 tolerance=$6 run value
    run=$(run_of "$bench" "$reference")_vdd$vdd
    if [ ! -f "$run.verdict" ]; then
        {
            head -n 1 "$bench"
            echo ".param vdd=$vdd"
            echo ".include \"$PWD/$cases/$reference\""
            tail -n +2 "$bench"
        } >"$run.sp"

        run_deck "$run" >"$run.verdict" || true
    fi
    if [ -s "$run.verdict" ]; then
        fail "$reference at $vdd V: $(cat "$run.verdict")"
    elif ! value=$(figure "$name" "$run.log"); then
        fail "$reference at $vdd V: $value"
    elif within "$value" "$want" "$tolerance"; then
        echo "ok    $reference at $vdd V    $name = $value"
    else
        fail "$reference at $vdd V: $name = $value, expected $want within $tolerance"
    fi
}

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

# Levels written for 3.3 V alone miss a crossing at 3.0 V and 3.6 V. The
# resistors' current moves the figures by 0.004 V/us between supplies, which
# this tolerance resolves.
expect_at_supply "$slew" slew_rise_10_fall_3.spice 3.0 sr_rise_vus 9.99625  0.0005
expect_at_supply "$slew" slew_rise_10_fall_3.spice 3.0 sr_fall_vus 3.00374  0.0005
expect_at_supply "$slew" slew_rise_10_fall_3.spice 3.6 sr_rise_vus 10.00375 0.0005
expect_at_supply "$slew" slew_rise_10_fall_3.spice 3.6 sr_fall_vus 2.99624  0.0005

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
expect_silent    "$slew" "$cases/slew_rise_10_fall_3.spice" sr_rise_vus
expect_silent    "$slew" "$cases/slew_rise_10_fall_3.spice" sr_fall_vus

check_unread sr_rise_vus 'sr_rise_vus = nan\n'                          unreadable
check_unread sr_fall_vus 'sr_fall_vus = 5.1 4.9\n'                      unreadable
check_unread sr_fall_vus 'sr_fall_vus = 5.1e+00\nsr_fall_vus = 4.9e+00\n' "more than once"

# ----------------------------------------------------------------------------
# Verdict
# ----------------------------------------------------------------------------

verdict "slew bench checks" "slew bench"
