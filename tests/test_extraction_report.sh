#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# test_extraction_report.sh    worst figures of the extraction report
# ----------------------------------------------------------------------------
set -eu

cd "$(dirname "$0")/.."
cases=tests/cases/extraction_report
source tests/report_harness.sh
script=scripts/extraction_report.py

# a copy of the three runs, for one changed file at a time
fresh() {
    fresh_copy "$scratch/runs" "$cases/extracted" "$cases/schematic" "$cases/offset"
    echo 0123abc >"$scratch/runs/commit"
}

runs() {
    echo "$cases/limits.toml" "$scratch/runs/extracted" "$scratch/runs/schematic" "$scratch/runs/offset" \
        --commit "$scratch/runs/commit"
}

report_command() {
    python3 $script $(runs) "$@"
}

expect_table() {
    expect_lines "$1" 0 grep '^| [a-z]'
}

# ----------------------------------------------------------------------------
# Worst figures
# ----------------------------------------------------------------------------

# gain is a least row and current a greatest row, each worst in the middle of its lines
WORST='| gain | at least 60 | dB | 66 | ss_hot_low | 65 | ss_hot_low | -1.000 |
| current | at most 300 | uA | 228 | ff_hot_high | 230 | ff_hot_high | +2.000 |
| offset | at most 2 | mV | 1.2 | tt | 1.1 | tt | -0.100 |'

fresh
expect_table "worst figures" <<<"$WORST"

# the same figures with every file's lines in the other order
fresh
reverse_lines "$scratch"/runs/{extracted,schematic,offset}/values.csv
expect_table "worst figures in the other order" <<<"$WORST"

# ----------------------------------------------------------------------------
# Margin sentence
# ----------------------------------------------------------------------------

expect_sentence() {
    expect_lines "$1" 0 tail -n 1 <<<"$2"
}

# a least row and a greatest row losing margin, and a greatest row gaining it
fresh
expect_sentence "margins from the figures" \
    "Extraction narrows the margin of gain and current and widens the margin of offset."

# the opposite moves, and a row the same in both runs
fresh
sed -i -e 's/^gain,ss_hot_low,65,/gain,ss_hot_low,67,/' -e 's/^gain,ff_hot_high,66,/gain,ff_hot_high,68,/' \
    -e 's/^current,ff_hot_high,230,/current,ff_hot_high,226,/' -e 's/,1\.1,mV,/,1.2,mV,/' \
    "$scratch/runs/extracted/values.csv"
expect_sentence "margins from other figures" \
    "Extraction widens the margin of gain and current and leaves offset unchanged to the three decimals of the table."

# ----------------------------------------------------------------------------
# Broken input
# ----------------------------------------------------------------------------

fresh
rm "$scratch/runs/extracted/values.csv"
expect_failure "a missing run" "no values from the run"

fresh
sed -i 's/^gain,tt,70,/gain,tt,seventy,/' "$scratch/runs/extracted/values.csv"
expect_failure "a garbled figure" "holds the value 'seventy' for gain"

fresh
sed -i '/^gain,/d' "$scratch/runs/extracted/values.csv"
expect_failure "a row left out" "has no figure of row gain"

fresh
sed -i 's/^current,tt,150,uA,layout/current,tt,150,uA,schematic/' "$scratch/runs/extracted/values.csv"
expect_failure "a schematic figure among the extracted ones" "not from the extracted netlist"

fresh
sed -i 's/^gain,ss_hot_low,/gain,nocorner,/' "$scratch/runs/extracted/values.csv"
expect_failure "an unknown corner" "names no known corner"

# a second extraction, its worst figures beside Magic's in either order of its lines
fresh
cp -r "$scratch/runs/extracted" "$scratch/runs/second"
sed -i -e 's/^gain,ss_hot_low,65,/gain,ss_hot_low,64.5,/' -e 's/^current,ff_hot_high,230,/current,ff_hot_high,231,/' \
    "$scratch/runs/second/values.csv"
for order in as-written reversed; do
    if [ $order = reversed ]; then
        reverse_lines "$scratch/runs/second/values.csv"
    fi
    output=$(report_command --second "$scratch/runs/second" | sed -n '/^## 2/,$p' | grep '^| [a-z]')
    want='| gain | at least 60 | dB | 65 | ss_hot_low | 64.5 | ss_hot_low | -0.500 |
| current | at most 300 | uA | 230 | ff_hot_high | 231 | ff_hot_high | +1.000 |
| offset | at most 2 | mV | 1.1 | tt | 1.1 | tt | +0.000 |'
    if [ "$output" != "$want" ]; then
        echo "FAIL: the second extraction, lines $order, gave the rows" >&2
        echo "$output" >&2
        exit 1
    fi
    echo "ok    second extraction, lines $order"
done

# a second run without a row, with a schematic figure, or not named
for broken in missing schematic unnamed; do
    fresh
    cp -r "$scratch/runs/extracted" "$scratch/runs/second"
    case $broken in
        missing) sed -i '/^gain,/d' "$scratch/runs/second/values.csv"; pattern="has no figure of row gain" ;;
        schematic) sed -i 's/^current,tt,150,uA,layout/current,tt,150,uA,schematic/' "$scratch/runs/second/values.csv"
                   pattern="not from an extracted netlist" ;;
        unnamed) pattern="--second needs the folder of a run" ;;
    esac
    if [ $broken = unnamed ]; then set -- --second; else set -- --second "$scratch/runs/second"; fi
    if report_command "$@" >"$scratch/log" 2>&1 || ! grep -q -- "$pattern" "$scratch/log"; then
        echo "FAIL: a second run $broken was not refused with '$pattern'" >&2
        cat "$scratch/log" >&2
        exit 1
    fi
    echo "ok    a second run $broken fails"
done

# the commit of the run, named in the report, and a missing or garbled one
fresh
report_command | grep -qx "The runs were made on the layout of commit 0123abc." \
    || { echo "FAIL: the report does not name the commit of the run" >&2; exit 1; }
echo "ok    the commit of the run"

fresh
rm "$scratch/runs/commit"
expect_failure "a missing commit" "no commit of the sign-off run"

fresh
echo "not a commit" >"$scratch/runs/commit"
expect_failure "a garbled commit" "not the hash of a commit"

printf '[[spec]]\nname = "gain"\nfigure = "loop.gain_db"\nmin = 60\nmax = 90\n' >"$scratch/limits.toml"
echo 0123abc >"$scratch/commit"
if python3 $script "$scratch/limits.toml" "$cases/extracted" "$cases/schematic" "$cases/offset" --commit "$scratch/commit" \
        >/dev/null 2>"$scratch/log" \
        || ! grep -q "has no single bound" "$scratch/log"; then
    echo "FAIL: a row with two bounds was not refused" >&2
    exit 1
fi
echo "ok    a row with two bounds fails"

echo "extraction report: all checks pass"
