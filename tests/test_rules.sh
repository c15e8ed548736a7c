#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# test_rules.sh    Checks for the latch-up and wide-line spacing check
# ----------------------------------------------------------------------------
set -eu

cd "$(dirname "$0")/.."
source tests/check_harness.sh
cases=build/rules_cases
rule_names="LU.a LU.b M1.e M1.f Mn.e Mn.f TM2.bR"

# count printed for one rule of one cell, none when it has nothing to check,
# empty when the line is absent
printed_count() {
    awk -v cell="$2:" -v rule="$3" '
        $1 == "rules" && $2 == cell && $3 == rule && $5 ~ /^violations?$/ { print $4 }
        $1 == "rules" && $2 == cell && $3 == rule && $4 " " $5 " " $6 == "nothing to check," { print "none" }' "$1"
}

# exit code and the count of each rule, count for rule, and 0 or none for the others
expect_counts() {
    local gds=$1 cell=$2 rule=$3 count=$4 detail=$5 log=$scratch/log name got expected_status=0
    [ "$count" = none ] || [ "$count" -eq 0 ] || expected_status=1
    run_check "$log" "$python" checks/rules.py "$gds"
    if [ "$status" -ne "$expected_status" ]; then
        echo "FAIL: $gds gave exit $status, expected $expected_status" >&2
        cat "$log" >&2
        exit 1
    fi
    for name in $rule_names; do
        got=$(printed_count "$log" "$cell" "$name")
        if [ "$name" = "$rule" ] && [ "$got" != "$count" ]; then
            echo "FAIL: $gds gave '${got}' $name violations, expected $count" >&2
            cat "$log" >&2
            exit 1
        elif [ "$name" != "$rule" ] && [ "$got" != 0 ] && [ "$got" != none ]; then
            echo "FAIL: $gds gave '${got}' $name violations, expected 0 or none" >&2
            cat "$log" >&2
            exit 1
        fi
    done
    if [ -n "$detail" ] && ! grep -q -F -- "$detail" "$log"; then
        echo "FAIL: $gds does not report '$detail'" >&2
        cat "$log" >&2
        exit 1
    fi
}

# ----------------------------------------------------------------------------
# Cases at the limits
# ----------------------------------------------------------------------------

"$python" tests/cases/rules_cases.py --out "$cases"

failing=0
passing=0
while IFS='|' read -r name rule count detail <&3; do
    expect_counts "$cases/$name.gds" "$name" "$rule" "$count" "$detail"
    if [ "$count" = none ] || [ "$count" -eq 0 ]; then
        passing=$((passing + 1))
    else
        failing=$((failing + 1))
    fi
done 3<"$cases/expected.txt"
if [ "$failing" -eq 0 ] || [ "$passing" -eq 0 ]; then
    echo "FAIL: $cases/expected.txt holds $failing failing and $passing passing cases" >&2
    exit 1
fi
echo "ok: $failing cases past a limit fail and $passing cases at or inside it pass"

# ----------------------------------------------------------------------------
# Nothing to check
# ----------------------------------------------------------------------------

expect_failure "rules nothing_empty: the cell holds no Activ, resistor or MIM capacitor, so there is nothing to check" \
    "$python" checks/rules.py "$cases/nothing_empty.gds"
echo "ok: an empty cell fails"

expect_failure "rules nothing_metal_box: the cell holds no Activ, resistor or MIM capacitor" \
    "$python" checks/rules.py "$cases/nothing_metal_box.gds"
echo "ok: one Metal1 box fails, though M1.e and M1.f have its edges to check"

expect_failure "rules nothing_tap_only: no rule has anything to check, so the cell fails" \
    "$python" checks/rules.py "$cases/nothing_tap_only.gds"
echo "ok: a p-tap with no N+ Activ and no wide line fails"

expect_failure "rules nothing_ntap_only: no rule has anything to check, so the cell fails" \
    "$python" checks/rules.py "$cases/nothing_ntap_only.gds"
echo "ok: an n-tap with no P+ Activ and no wide line fails"

# ----------------------------------------------------------------------------
# Library cells
# ----------------------------------------------------------------------------

checked=0
for gds in build/gds/prim_*.gds; do
    [ -f "$gds" ] || continue
    cell=$(basename "$gds" .gds)
    expect_counts "$gds" "$cell" none 0 ""
    echo "ok: $cell passes"
    checked=$((checked + 1))
done
if [ "$checked" -eq 0 ]; then
    echo "FAIL: no build/gds/prim_*.gds, run make first" >&2
    exit 1
fi

# ----------------------------------------------------------------------------
# Input errors
# ----------------------------------------------------------------------------

expect_unreadable checks/rules.py "$cases/garbled.gds"
expect_unknown_cell checks/rules.py "$cases/m1_e_space_fail.gds"

# copy of the check beside a tech file of its own
copy_check rules.py

expect_failure "cannot read the tech file $tech" "$python" "$copied" "$cases/m1_e_space_fail.gds"
echo "ok: a missing tech file fails"

sed -E 's/^( *"M1_E": +)220,/\10.22,/' tech/sg13g2.json >"$tech"
if cmp -s "$tech" tech/sg13g2.json; then
    echo "FAIL: no M1_E line of 220 nm to garble in tech/sg13g2.json" >&2
    exit 1
fi
expect_failure "rule M1_E is 0.22, not a whole number" \
    "$python" "$copied" "$cases/m1_e_space_fail.gds"
echo "ok: a rule that is no whole number fails naming it"

sed -E 's/^( *"M1_E": +220,)/\1 "M1_E": 230,/' tech/sg13g2.json >"$tech"
expect_failure "gives M1_E twice" "$python" "$copied" "$cases/m1_e_space_fail.gds"
echo "ok: a rule given twice fails naming it"

grep -v -E '^ *"M1_E_CR":' tech/sg13g2.json >"$tech" || true
expect_failure "has no rule M1_E_CR" "$python" "$copied" "$cases/m1_e_space_fail.gds"
echo "ok: a tech file without M1_E_CR fails naming it"

grep -v -E '^ *"LU_A":' tech/sg13g2.json >"$tech" || true
expect_failure "has no rule LU_A" "$python" "$copied" "$cases/lu_a_far_19p95.gds"
echo "ok: a tech file without LU_A fails naming it"

expect_failure "cannot read the kit's" \
    env PDK_ROOT="$scratch/nokit" "$python" checks/rules.py "$cases/m1_e_space_fail.gds"
echo "ok: a missing kit rule deck fails"

# copy of the kit's deck files without the nSD block layer
decks=ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks
mkdir -p "$scratch/kit/$decks"
cp "${PDK_ROOT:-/opt/pdk}/$decks/sg13g2_tech_default.json" "$scratch/kit/$decks/"
grep -v '^nsd_block = ' "${PDK_ROOT:-/opt/pdk}/$decks/layers_def.drc" >"$scratch/kit/$decks/layers_def.drc" || true
expect_failure "defines nsd_block 0 times, expected once" \
    env PDK_ROOT="$scratch/kit" "$python" checks/rules.py "$cases/lu_a_far_19p95.gds"
echo "ok: kit layer definitions without nsd_block fail naming it"
