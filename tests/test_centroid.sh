#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# test_centroid.sh    Checks for the common-centroid check
# ----------------------------------------------------------------------------
set -eu

cd "$(dirname "$0")/.."
source tests/check_harness.sh
cases=build/centroid_cases

for gds in build/gds/prim_pair.gds build/gds/prim_nmos_array.gds; do
    [ -f "$gds" ] || { echo "FAIL: $gds is missing, run make first" >&2; exit 1; }
done

# distance printed on the summary line, empty when the line is absent
printed_distance() {
    sed -n -E 's/^centroid prim_pair: A [0-9]+ devices, B [0-9]+ devices, distance ([0-9]+\.[0-9]+) nm \(limit 5 nm\)$/\1/p' "$1"
}

expect_distance() {
    local expected_status=$1 distance=$2 tolerance=$3 gds=$4 log=$scratch/log got
    run_check "$log" "$python" checks/centroid.py "$gds"
    got=$(printed_distance "$log")
    if [ "$status" -ne "$expected_status" ] || [ -z "$got" ] \
        || ! within "$got" "$distance" "$tolerance"; then
        echo "FAIL: $gds gave exit $status and distance '${got}', expected exit $expected_status and $distance nm within $tolerance" >&2
        cat "$log" >&2
        exit 1
    fi
    echo "$got"
}

expect_centroid_failure() {
    expect_failure "$1" "$python" checks/centroid.py "${@:2}"
}

# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

"$python" tests/cases/centroid_cases.py --gds build/gds/prim_pair.gds --out "$cases"

# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------

distance=$(expect_distance 0 0 1 "$cases/clean.gds")
echo "ok: clean prim_pair passes at $distance nm"

distance=$(expect_distance 1 6.25 0.01 "$cases/a_moved_25nm.gds")
expect_centroid_failure "centroid distance 6.25 nm is over the limit of 5 nm" "$cases/a_moved_25nm.gds"
echo "ok: an A unit moved by 25 nm fails at $distance nm"

distance=$(expect_distance 1 5.25 0.01 "$cases/a_moved_21nm.gds")
expect_centroid_failure "centroid distance 5.25 nm is over the limit of 5 nm" "$cases/a_moved_21nm.gds"
echo "ok: an A unit moved by 21 nm fails at $distance nm"

distance=$(expect_distance 0 4.75 0.01 "$cases/a_moved_19nm.gds")
echo "ok: an A unit moved by 19 nm passes at $distance nm"

distance=$(expect_distance 0 3.75 0.01 "$cases/a_moved_15nm.gds")
echo "ok: an A unit moved by 15 nm passes at $distance nm"

# ----------------------------------------------------------------------------
# Device counts
# ----------------------------------------------------------------------------

expect_centroid_failure "unequal device counts, A (INP) has 3 devices and B (INN) has 4" "$cases/a_deleted.gds"
echo "ok: 3 A units against 4 B units fail naming both counts"

expect_centroid_failure "unequal device counts, A (INP) has 4 devices and B (INN) has 3" "$cases/b_deleted.gds"
echo "ok: 4 A units against 3 B units fail naming both counts"

expect_centroid_failure "no device has its gate on INP or INN" build/gds/prim_nmos_array.gds
echo "ok: prim_nmos_array fails for want of a pair"

# ----------------------------------------------------------------------------
# Input errors
# ----------------------------------------------------------------------------

expect_unreadable checks/centroid.py "$cases/garbled.gds"
expect_unknown_cell checks/centroid.py "$cases/clean.gds"
