#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# test_pex_hand.sh    one Metal3 track by hand against Magic and klayout-pex
# ----------------------------------------------------------------------------
set -eu

cd "$(dirname "$0")/.."
cases=tests/cases/pex_hand
python_exe=${PYTHON_EXE:-/opt/eda/bin/python3}
kpex=${KPEX:-target/kpex-venv/bin/kpex}
folder=build/pex/hand
source tests/pex_harness.sh

[ -x "$kpex" ] || { echo "FAIL: no klayout-pex at $kpex, run make kpex-venv" >&2; exit 1; }
[ -f scripts/pex_hand.py ] || { echo "FAIL: scripts/pex_hand.py is missing" >&2; exit 1; }

# The hand calculation of the track in GDS against the two netlists.
hand() {
    local gds=$1 magic=$2 kpex_netlist=$3
    shift 3
    run "$python_exe" scripts/pex_hand.py "$gds" --cell hand_m3 --net A --magic "$magic" --kpex "$kpex_netlist" \
        --schematic "$cases" "$@"
}

expect_pass() {
    if [ "$status" -ne 0 ]; then
        fail "$1: exit $status, $(cat "$scratch/err")"
    else
        echo "ok    $1: $(grep -h '/hand' "$scratch/out" | tr '\n' ' ')"
    fi
}

# ----------------------------------------------------------------------------
# Both extractions of the track
# ----------------------------------------------------------------------------

rm -rf "$folder"
mkdir -p "$folder"
draw_command="$python_exe $cases/track.py $folder/hand_m3.gds"
magic_command="signoff extract $cases/hand.toml hand_m3 --out $folder/signoff"
kpex_command="$kpex extract --pdk ihp-sg13g2 --2.5D --blackbox true --threads 2 --gds $folder/hand_m3.gds \
--schematic $cases/hand_m3.spice --cell hand_m3 --out-dir $folder/run -o $folder/kpex.spice"

$draw_command
$magic_command >"$folder/signoff.log" 2>&1 ||
    { cat "$folder/signoff.log" >&2; echo "FAIL: signoff extract of hand_m3" >&2; exit 1; }
$kpex_command >"$folder/kpex.log" 2>&1 || { tail -n 30 "$folder/kpex.log" >&2; echo "FAIL: kpex on hand_m3" >&2; exit 1; }
grep -q 'Congratulations! Netlists match' "$folder"/run/*/hand_m3_lvs.log ||
    { echo "FAIL: the LVS of klayout-pex does not match hand_m3" >&2; exit 1; }

hand "$folder/hand_m3.gds" build/extracted/hand_m3.spice "$folder/kpex.spice"
if [ "$status" -ne 0 ]; then
    cat "$scratch/out" "$scratch/err" >&2
    fail "the track by hand against both extractions"
else
    # the record of the run, each command first
    { printf '$ %s\n' "$draw_command" "$magic_command" "$kpex_command" \
          "$python_exe scripts/pex_hand.py $folder/hand_m3.gds --cell hand_m3 --net A --magic build/extracted/hand_m3.spice --kpex $folder/kpex.spice --schematic $cases"
      cat "$scratch/out"; } >"$folder/hand.txt"
    sed 's/^/      /' "$scratch/out"
    echo "ok    the track by hand against both extractions"
fi
want=$(sed -n 's/^hand_ff = //p' "$folder/hand.txt" 2>/dev/null || true)
[ -n "$want" ] || { echo "FAIL: no hand value to place the cases around" >&2; exit 1; }

# ----------------------------------------------------------------------------
# Tolerance, just inside and just past, and a factor of 2
# ----------------------------------------------------------------------------

# netlists of the track with A at SCALE times the hand value
magic_at() {
    awk -v value="$want" -v scale="$1" 'BEGIN { printf ".subckt hand_m3 A VSS\nCw0 A VSS %.6ef\n.ends hand_m3\n", value * scale }' \
        >"$scratch/magic_$1.spice"
    echo "$scratch/magic_$1.spice"
}
kpex_at() {
    awk -v value="$want" -v scale="$1" 'BEGIN { printf ".SUBCKT hand_m3 A VSS\nCext_1 A VSS %.6ef\n.ENDS hand_m3\n", value * scale }' \
        >"$scratch/kpex_$1.spice"
    echo "$scratch/kpex_$1.spice"
}

for scale in 1.24 0.76; do
    hand "$folder/hand_m3.gds" "$(magic_at $scale)" "$(kpex_at 1)"
    expect_pass "Magic at $scale of the hand value"
    hand "$folder/hand_m3.gds" "$(magic_at 1)" "$(kpex_at $scale)"
    expect_pass "kpex at $scale of the hand value"
done
for scale in 1.26 0.74 2 0.5; do
    hand "$folder/hand_m3.gds" "$(magic_at $scale)" "$(kpex_at 1)"
    expect_failure "Magic at $scale of the hand value" "net A: magic/hand $(printf '%.3f' $scale), beyond 1 \+- 0.25"
    hand "$folder/hand_m3.gds" "$(magic_at 1)" "$(kpex_at $scale)"
    expect_failure "kpex at $scale of the hand value" "net A: kpex/hand $(printf '%.3f' $scale), beyond 1 \+- 0.25"
done
hand "$folder/hand_m3.gds" "$(magic_at 2)" "$(kpex_at 0.5)"
expect_failure "both off" "magic/hand 2.000, kpex/hand 0.500"

# ----------------------------------------------------------------------------
# Broken input
# ----------------------------------------------------------------------------

"$python_exe" $cases/track.py --stub "$scratch/stub.gds"
hand "$scratch/stub.gds" "$(magic_at 1)" "$(kpex_at 1)"
expect_failure "track with a Metal2 stub" "net A is not one Metal3 rectangle: it has Metal2"

hand "$scratch/missing.gds" "$(magic_at 1)" "$(kpex_at 1)"
expect_failure "missing layout" "cannot read .*missing.gds"

grep -v 'allm3 metal3 11\|defaultareacap *allm3' "${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech" \
    >"$scratch/no_metal3.tech"
hand "$folder/hand_m3.gds" "$(magic_at 1)" "$(kpex_at 1)" --tech "$scratch/no_metal3.tech"
expect_failure "technology without Metal3 area figure" "gives no defaultareacap of allm3 metal3 in the variant \(\)"

hand "$folder/hand_m3.gds" "$(magic_at 1)" "$(kpex_at 1)" --tech "$scratch/missing.tech"
expect_failure "missing technology file" "cannot read .*missing.tech"

printf '.subckt hand_m3 A VSS\nCw0 A VSS 6.6.4f\n.ends hand_m3\n' >"$scratch/garbled.spice"
hand "$folder/hand_m3.gds" "$scratch/garbled.spice" "$(kpex_at 1)"
expect_failure "garbled Magic netlist" "unparsed capacitor value '6.6.4f'"

hand "$folder/hand_m3.gds" "$(magic_at 1)" "$scratch/missing.spice"
expect_failure "missing kpex netlist" "cannot read .*missing.spice"

# ----------------------------------------------------------------------------
# Verdict
# ----------------------------------------------------------------------------

if [ "$failures" -ne 0 ]; then
    echo "FAIL: $failures of the hand calculation checks" >&2
    exit 1
fi
echo "hand calculation of one Metal3 track: all checks pass"
