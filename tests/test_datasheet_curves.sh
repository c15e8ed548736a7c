#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# test_datasheet_curves.sh    curve files and picture sizes of the datasheet
# ----------------------------------------------------------------------------
set -eu

cd "$(dirname "$0")/.."
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT

# the reading and the size check need no matplotlib, which only the drawing imports
curves() {
    python3 -c "import sys; sys.path.insert(0, 'scripts'); import datasheet_curves as curves; $1" \
        >"$scratch/log" 2>&1
}

read_case() {
    curves "print(curves.read_columns('$scratch/curve.dat', ['time', 'vdd_v', 'iref_ua']))"
}

expect_read_failure() {
    local name=$1 pattern=$2
    if read_case; then
        echo "FAIL: $name was read" >&2
        exit 1
    fi
    grep -q -- "$pattern" "$scratch/log" || { echo "FAIL: $name did not say '$pattern'" >&2; cat "$scratch/log" >&2; exit 1; }
    echo "ok    $name fails"
}

curve() {
    printf ' time              vdd_v             iref_ua          \n'
    printf ' 0.0000000000e+00  0.0000000000e+00  0.0000000000e+00 \n'
    printf ' 5.0000000000e-07  1.6500000000e+00  2.0000000000e+00 \n'
    printf ' 1.0000000000e-06  3.3000000000e+00  1.0000000000e+01 \n'
}

# ----------------------------------------------------------------------------
# Curves
# ----------------------------------------------------------------------------

curve >"$scratch/curve.dat"
read_case || { cat "$scratch/log" >&2; echo "FAIL: a whole curve was not read" >&2; exit 1; }
grep -qF "'iref_ua': [0.0, 2.0, 10.0]" "$scratch/log" || { cat "$scratch/log" >&2; echo "FAIL: a whole curve was misread" >&2; exit 1; }
echo "ok    a whole curve"

rm -f "$scratch/curve.dat"
expect_read_failure "a missing curve" "no curve in"

curve | sed '1s/iref_ua/iref_ma/' >"$scratch/curve.dat"
expect_read_failure "a curve of other columns" "does not begin with the columns time vdd_v iref_ua"

curve | sed '3s/2.0000000000e+00 $/two/' >"$scratch/curve.dat"
expect_read_failure "a garbled number" "line 3 holds 'two'"

curve | sed '3s/2.0000000000e+00 $/nan/' >"$scratch/curve.dat"
expect_read_failure "a number that ngspice gave as nan" "line 3 holds 'nan'"

curve | sed '4s/1.0000000000e+01 $//' >"$scratch/curve.dat"
expect_read_failure "a line cut short" "line 4 holds 2 numbers in place of 3"

curve | head -n 2 >"$scratch/curve.dat"
expect_read_failure "a curve of one point" "fewer than two points"

curve | sed '4s/^ 1.0000000000e-06/ 5.0000000000e-07/' >"$scratch/curve.dat"
expect_read_failure "a scale that does not rise" "time column that does not rise"

# ----------------------------------------------------------------------------
# Picture sizes
# ----------------------------------------------------------------------------

mkdir -p "$scratch/pictures"
head -c 100000 /dev/zero >"$scratch/pictures/loop.png"
curves "curves.check_sizes('$scratch/pictures', ['loop.png'])" ||
    { cat "$scratch/log" >&2; echo "FAIL: a picture of 100000 bytes was refused" >&2; exit 1; }
echo "ok    a picture of 100000 bytes"

head -c 100001 /dev/zero >"$scratch/pictures/layout.png"
if curves "curves.check_sizes('$scratch/pictures', ['loop.png'])" || ! grep -q "layout.png takes 100001 bytes" "$scratch/log"; then
    cat "$scratch/log" >&2
    echo "FAIL: an unnamed picture of 100001 bytes was not refused" >&2
    exit 1
fi
echo "ok    a picture of 100001 bytes fails"

rm "$scratch/pictures/layout.png"
if curves "curves.check_sizes('$scratch/pictures', ['loop.png', 'range.png'])" || ! grep -q "no picture" "$scratch/log"; then
    cat "$scratch/log" >&2
    echo "FAIL: a missing picture was not refused" >&2
    exit 1
fi
echo "ok    a missing picture fails"

# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------

curves "print(curves.read_limits('signoff/afe.limits.toml'))" || { cat "$scratch/log" >&2; exit 1; }
grep -qF "{'out_low': 0.35, 'out_high': 2.95, 'startup': 5}" "$scratch/log" ||
    { cat "$scratch/log" >&2; echo "FAIL: the limits drawn were misread" >&2; exit 1; }
echo "ok    the limits drawn"

sed 's/^name   = "out_high"/name   = "out_top"/' signoff/afe.limits.toml >"$scratch/limits.toml"
if curves "curves.read_limits('$scratch/limits.toml')" || ! grep -q "has no limit 'out_high'" "$scratch/log"; then
    cat "$scratch/log" >&2
    echo "FAIL: a limits file without out_high was not refused" >&2
    exit 1
fi
echo "ok    a limits file without a drawn row fails"

echo "datasheet curves: all checks pass"
