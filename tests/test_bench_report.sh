#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# test_bench_report.sh    corner tables of the bench report
# ----------------------------------------------------------------------------
set -eu

cd "$(dirname "$0")/.."
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT
corners="tt ss_hot_low ss_cold ff_cold_high ff_hot_high sf fs"

# one log per corner, the figure growing by one from 10 at tt
fresh() {
    rm -rf "$scratch/run"
    local value=10 corner
    for corner in $corners; do
        mkdir -p "$scratch/run/spec/probe/$corner"
        printf 'Note: a line ngspice wrote\nlevel_db = %s\nother = 1\n' "$value" \
            >"$scratch/run/spec/probe/$corner/run.log"
        value=$((value + 1))
    done
}

expect_failure() {
    local name=$1 pattern=$2
    if python3 scripts/bench_report.py "$scratch/run" probe:level_db >"$scratch/log" 2>&1; then
        echo "FAIL: $name passed" >&2
        exit 1
    fi
    grep -q -- "$pattern" "$scratch/log" || { echo "FAIL: $name did not say '$pattern'" >&2; cat "$scratch/log" >&2; exit 1; }
    echo "ok    $name fails"
}

fresh
row=$(python3 scripts/bench_report.py "$scratch/run" probe:level_db | grep '^| probe')
[ "$row" = "| probe | level_db | 10 | 11 | 12 | 13 | 14 | 15 | 16 |" ] \
    || { echo "FAIL: the table row is '$row'" >&2; exit 1; }
echo "ok    each corner's figure stands in its column"

fresh
rm "$scratch/run/spec/probe/ff_hot_high/run.log"
expect_failure "a missing corner" "no log"

fresh
echo "level_db = 3" >>"$scratch/run/spec/probe/sf/run.log"
expect_failure "a figure printed twice" "prints level_db 2 times"

fresh
sed -i 's/^level_db = .*/level_db = nan/' "$scratch/run/spec/probe/tt/run.log"
expect_failure "a garbled figure" "unreadable line 'level_db = nan'"

fresh
sed -i '/^level_db/d' "$scratch/run/spec/probe/ss_cold/run.log"
expect_failure "a figure left out" "prints level_db 0 times"

if python3 scripts/bench_report.py "$scratch/run" probe >/dev/null 2>&1; then
    echo "FAIL: an argument without figures passed" >&2
    exit 1
fi
echo "ok    an argument without figures fails"
echo "bench report: all checks pass"
