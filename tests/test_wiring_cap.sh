#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# test_wiring_cap.sh    wiring capacitance sums on netlists of known answer
# ----------------------------------------------------------------------------
set -eu

cd "$(dirname "$0")/.."
[ -f tests/tolerance.sh ] || { echo "FAIL: tests/tolerance.sh is missing" >&2; exit 1; }
source tests/tolerance.sh
script=scripts/wiring_cap.py
cases=tests/cases/wiring_cap
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT
failures=0

[ -f "$script" ] || { echo "FAIL: $script is missing" >&2; exit 1; }

fail() {
    echo "FAIL: $*" >&2
    failures=$((failures + 1))
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

# Run the script on CASE, a file of the cases or a path, with the remaining
# arguments, into the scratch log, and leave its exit code in status.
run_case() {
    local case=$1
    shift
    [[ $case == */* ]] || case=$cases/$case
    if python3 "$script" "$case" "$@" >"$scratch/out" 2>"$scratch/err"; then
        status=0
    else
        status=$?
    fi
}

# Every row of the table on stdin is a net, its hand value in fF and the
# tolerance. The script's lines must name the rows' nets in the same order.
expect_sums() {
    local case=$1 rows row nets=() wants=() tolerances=() lines index
    shift
    [ -f "$cases/$case" ] || { fail "$cases/$case is missing"; return 0; }

    # table read whole, before the script runs
    mapfile -t rows
    for row in "${rows[@]}"; do
        [[ $row =~ ^[[:space:]]*(#|$) ]] && continue
        read -r net want tolerance <<<"$row"
        nets+=("$net") wants+=("$want") tolerances+=("$tolerance")
    done

    run_case "$case" "$@" "${nets[@]}"
    if [ "$status" -ne 0 ]; then
        fail "$case ${nets[*]}: exit $status, $(cat "$scratch/err")"
        return 0
    fi
    mapfile -t lines <"$scratch/out"
    if [ "${#lines[@]}" -ne "${#nets[@]}" ]; then
        fail "$case ${nets[*]}: ${#lines[@]} lines, not ${#nets[@]}"
        return 0
    fi
    for index in "${!nets[@]}"; do
        local name="wiring_${nets[index],,}_ff" line=${lines[index]}
        if ! [[ $line =~ ^$name\ =\ ([-+]?[0-9]+\.[0-9]+)$ ]]; then
            fail "$case: line $((index + 1)) is '$line', not '$name = number'"
        elif within "${BASH_REMATCH[1]}" "${wants[index]}" "${tolerances[index]}"; then
            echo "ok    $case    $line"
        else
            fail "$case: $line, expected ${wants[index]} fF within ${tolerances[index]}"
        fi
    done
}

# The script must exit 1 on CASE with the remaining arguments, and say on
# stderr what matches REASON.
expect_failure() {
    local case=$1 reason=$2
    shift 2
    run_case "$case" "$@"
    if [ "$status" -ne 1 ]; then
        fail "$case $*: exit $status, expected 1"
    elif ! grep -qE -- "$reason" "$scratch/err"; then
        fail "$case $*: failed for another reason: $(cat "$scratch/err")"
    elif [ -s "$scratch/out" ]; then
        fail "$case $*: failed but printed '$(head -n 1 "$scratch/out")'"
    else
        echo "ok    $case${*:+ $*} fails: $(cat "$scratch/err")"
    fi
}

# ----------------------------------------------------------------------------
# Known sums
# ----------------------------------------------------------------------------

# hand sums in the case file
expect_sums multa_ota.spice <<'ROWS'
# net   fF      tolerance
N1      3.50    0.0001
N2      4.60    0.0001
CZ      4.75    0.0001
OUT     15.35   0.0001
ROWS

# the default nets, in the default order
run_case multa_ota.spice
if [ "$status" -ne 0 ]; then
    fail "multa_ota.spice with the default nets: exit $status, $(cat "$scratch/err")"
elif [ "$(cut -d ' ' -f 1 "$scratch/out" | tr '\n' ' ')" != "wiring_n1_ff wiring_n2_ff wiring_cz_ff wiring_out_ff " ]; then
    fail "multa_ota.spice with the default nets printed $(tr '\n' ' ' <"$scratch/out")"
else
    echo "ok    multa_ota.spice with the default nets names N1 N2 CZ OUT"
fi

# each value must follow its own net, in both orders
expect_sums unequal.spice --cell multa_ota <<'ROWS'
N1      1.0     0.0001
N2      7.0     0.0001
ROWS

expect_sums unequal.spice --cell multa_ota <<'ROWS'
N2      7.0     0.0001
N1      1.0     0.0001
ROWS

# ----------------------------------------------------------------------------
# Broken input
# ----------------------------------------------------------------------------

expect_failure garbled_value.spice "unparsed capacitor value '1.2.3f'" --cell multa_ota
expect_failure garbled_line.spice  "unparsed capacitor line"           --cell multa_ota
expect_failure missing.spice       "cannot read .*missing.spice"
expect_failure multa_ota.spice     "holds no net N3"                   N3
expect_failure no_subcircuit.spice "holds no .subckt multa_ota"        --cell multa_ota
expect_failure unequal.spice       "holds no .subckt unequal"

# nets that each case holds, so that only the reason named can fail them
expect_failure cut_short.spice "cut_short.spice: .subckt multa_ota of line 5 has no .ends, so the file is cut short" \
    --cell multa_ota N1 N2
expect_failure cut_before_next.spice \
    "cut_before_next.spice:9: .subckt multa_bias inside .subckt multa_ota of line 5, which has no .ends before it" \
    --cell multa_ota N1 N2
expect_failure defined_twice.spice "defined_twice.spice:10: .subckt multa_ota defined again, first at line 5" \
    --cell multa_ota N1 N2
expect_failure negative.spice "negative.spice:7: negative capacitor value '-0.2f'" --cell multa_ota N1 N2
expect_failure stray_ends.spice "stray_ends.spice:9: .ends with no .subckt open" --cell multa_ota N1 N2
expect_failure ends_other.spice "ends_other.spice:8: .ends multa_bias closes .subckt multa_ota of line 5" \
    --cell multa_ota N1 N2

# binary files, one with NUL bytes and one of bytes that are no UTF-8
gzip -n -c "$cases/multa_ota.spice" >"$scratch/multa_ota.spice"
expect_failure "$scratch/multa_ota.spice" "multa_ota.spice is not a text netlist: byte [0-9]+ is NUL"
printf '.subckt multa_ota \xff\xfe\x80\n' >"$scratch/latin.spice"
expect_failure "$scratch/latin.spice" "latin.spice is not a text netlist: byte 18 is not UTF-8" --cell multa_ota

# ----------------------------------------------------------------------------
# Verdict
# ----------------------------------------------------------------------------

if [ "$failures" -ne 0 ]; then
    echo "FAIL: $failures of the wiring capacitance checks" >&2
    exit 1
fi
echo "wiring capacitance: all checks pass"
