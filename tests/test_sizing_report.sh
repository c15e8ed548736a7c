#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# test_sizing_report.sh    predicted figures held to the schematic runs
# ----------------------------------------------------------------------------
set -eu

cd "$(dirname "$0")/.."
cases=tests/cases/sizing_report
source tests/report_harness.sh
script=scripts/sizing_report.py

# a copy of the inputs, for one changed file at a time
fresh() {
    fresh_copy "$scratch/inputs" "$cases/limits.toml" "$cases/predicted.csv" "$cases/schematic" "$cases/pending"
}

inputs() {
    echo "$scratch/inputs/limits.toml" "$scratch/inputs/predicted.csv" "$scratch/inputs/schematic" \
        "$scratch/inputs/pending"
}

report_command() {
    python3 $script $(inputs)
}

listed() {
    echo "multa:sizing_report:$1                 $2" >>"$scratch/inputs/pending"
}

# the rows of the first table
first_table() {
    sed -n '/^## 1/,/^## 2/p' | grep '^| [a-z]'
}

expect_table() {
    expect_lines "$1" 0 first_table
}

# the same files with every line after the header in the other order
reverse() {
    reverse_lines "$scratch/inputs/predicted.csv" "$scratch/inputs/schematic/values.csv"
}

# ----------------------------------------------------------------------------
# Worst corner
# ----------------------------------------------------------------------------

# ugf and supply_current worst at their first corner, out_high at its second,
# each 0.1% or 0.5 mV inside its bound where it is worst
WORST='| ugf | MHz | tt | 11.49 | 10 | +14.9% | 15% | met |
| out_high | V | ff_hot_high | 2.9705 | 3 | -29.5 mV | 30 mV | met |
| supply_current | uA | tt | 152 | 160 | -5.0% | 15% | met |'

fresh
expect_table "worst corners" <<<"$WORST"

fresh
reverse
expect_table "worst corners in the other order" <<<"$WORST"

# ----------------------------------------------------------------------------
# Bounds and the pending list
# ----------------------------------------------------------------------------

# just past 15%, unlisted and then listed
fresh
sed -i 's/^ugf,tt,11.49,/ugf,tt,11.51,/' "$scratch/inputs/predicted.csv"
expect_failure "ugf 15.1% over and unlisted" "rows ugf miss and are not listed"
listed ugf "missed: a reason given in the list"
expect_table "ugf 15.1% over and listed" <<'ROWS'
| ugf | MHz | tt | 11.51 | 10 | +15.1% | 15% | missed, listed |
| out_high | V | ff_hot_high | 2.9705 | 3 | -29.5 mV | 30 mV | met |
| supply_current | uA | tt | 152 | 160 | -5.0% | 15% | met |
ROWS
grep -q '^| ugf | missed: a reason given in the list |$' <(report_command) \
    || { echo "FAIL: the listed miss of ugf gave no reason" >&2; exit 1; }
echo "ok    the listed miss gives its reason"

# just past 15% below, in the other order
fresh
sed -i 's/^ugf,ss_hot_low,8.4,/ugf,ss_hot_low,6.79,/' "$scratch/inputs/predicted.csv"
reverse
expect_failure "ugf 15.1% under" "rows ugf miss"

# just past 30 mV
fresh
sed -i 's/^out_high,ff_hot_high,2.9705,/out_high,ff_hot_high,2.9695,/' "$scratch/inputs/predicted.csv"
expect_failure "out_high 30.5 mV under" "rows out_high miss"
listed out_high "missed: a reason given in the list"
expect_table "out_high 30.5 mV under and listed" <<'ROWS'
| ugf | MHz | tt | 11.49 | 10 | +14.9% | 15% | met |
| out_high | V | ff_hot_high | 2.9695 | 3 | -30.5 mV | 30 mV | missed, listed |
| supply_current | uA | tt | 152 | 160 | -5.0% | 15% | met |
ROWS

# a corner that the sizing leaves out is a miss
fresh
sed -i '/^ugf,ss_hot_low,/d' "$scratch/inputs/predicted.csv"
expect_failure "ugf not predicted at one corner" "rows ugf miss"

# a listed row that holds must leave the list
fresh
listed supply_current "missed: a reason no longer true"
expect_failure "a listed row that holds" "supply_current are listed"

# ----------------------------------------------------------------------------
# Broken input
# ----------------------------------------------------------------------------

fresh
rm "$scratch/inputs/schematic/values.csv"
expect_failure "a missing schematic run" "no values from the run"

fresh
sed -i 's/^ugf,tt,10,/ugf,tt,ten,/' "$scratch/inputs/schematic/values.csv"
expect_failure "a garbled simulated figure" "holds the value 'ten' for ugf"

fresh
sed -i 's/^supply_current,tt,160,uA,schematic/supply_current,tt,160,uA,layout/' "$scratch/inputs/schematic/values.csv"
expect_failure "an extracted figure among the schematic ones" "not from the schematic"

fresh
rm "$scratch/inputs/predicted.csv"
expect_failure "missing predicted figures" "no predicted figures"

fresh
sed -i 's/^ugf,tt,11.49,/ugf,tt,many,/' "$scratch/inputs/predicted.csv"
expect_failure "a garbled predicted figure" "holds the value 'many' for ugf"

fresh
sed -i 's/^ugf,tt,11.49,MHz$/ugf,tt,11.49/' "$scratch/inputs/predicted.csv"
expect_failure "a short predicted line" "another length than its header"

fresh
sed -i '1s/.*/row,where,value,unit/' "$scratch/inputs/predicted.csv"
expect_failure "predicted figures with other columns" "has columns"

fresh
head -n 1 "$cases/predicted.csv" >"$scratch/inputs/predicted.csv"
expect_failure "no predicted figure" "holds no predicted figure"

fresh
echo "phase_margin,tt,70,deg" >>"$scratch/inputs/predicted.csv"
expect_failure "a predicted row that the run lacks" "row phase_margin is predicted at tt"

fresh
sed -i 's/^supply_current,tt,152,uA$/supply_current,tt,0.152,mA/' "$scratch/inputs/predicted.csv"
expect_failure "a predicted figure in another unit" "predicted in mA and simulated in uA"

fresh
sed -i 's/^ugf,tt,11.49,/ugf,nocorner,11.49,/' "$scratch/inputs/predicted.csv"
expect_failure "an unknown corner" "names no known corner"

fresh
sed -i 's/^ugf,/gain_bandwidth,/' "$scratch/inputs/predicted.csv"
expect_failure "a predicted row outside the limits" "the limits hold no such row"

fresh
echo '[[spec]' >"$scratch/inputs/limits.toml"
expect_failure "garbled limits" "cannot read"

echo "sizing report: all checks pass"
