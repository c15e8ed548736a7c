#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# test_size_sets.sh    every size set rebuilt, signed off and checked
# ----------------------------------------------------------------------------
set -eu

cd "$(dirname "$0")/.."
root=$PWD
sets=${SIZE_SETS:-tests/cases/size_sets}
pending=signoff/pending
multa=$root/target/debug/multa
python_exe=${PYTHON_EXE:-/opt/eda/bin/python3}
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT
copy=$scratch/copy
tiles="PAIR LOAD M3 BIAS RZ CC CORE RS KICK IBN MIRROR STACK"

source tests/copy_harness.sh

[ -x "$multa" ] || fail "no $multa; run make tool first"
[ -d build/tables ] || fail "no build/tables; run make tables first"
set -- "$sets"/*.toml
[ -f "$1" ] || fail "no size set in $sets"

# ----------------------------------------------------------------------------
# Copy of the project, whose build folder each set empties
# ----------------------------------------------------------------------------

make_copy

# unit counts that a set gives, as lines of a pattern for grep on the OTA's netlist, a tab and the count
counts() {
    python3 - "$1" <<'EOF'
import sys, tomllib
with open(sys.argv[1], "rb") as handle:
    ota = tomllib.load(handle).get("ota", {})
patterns = {
    "driver_units": r"^XM3_\S* OUT N2 VDD VDD ",
    "miller_units": r"^XCC_\S* CZ OUT ",
    "pair_units":   r"^XPAIR_\S* N2 INP TAIL VSS ",
}
for key, pattern in patterns.items():
    if key in ota:
        print("%s\t%d" % (pattern, ota[key]))
EOF
}

# ----------------------------------------------------------------------------
# Sets
# ----------------------------------------------------------------------------

# outcome of one set in $reason, empty when it passes
run_set() {
    local set=$1 log=$scratch/log path
    path=$(realpath "$set")
    reason=""
    empty_build
    for cell in multa_ota multa_bias multa_afe; do
        if ! (cd "$copy" && "$multa" build $cell --sizes "$path" >"$log" 2>&1); then
            reason="refused: $(grep -m1 'multa: ' "$log" || tail -1 "$log")"
            local named=""
            for tile in $tiles; do
                grep -qw "$tile" "$log" && named=$tile
            done
            [ -n "$named" ] || { cat "$log" >&2; fail "$set is refused by an error that names no tile"; }
            return
        fi
    done

    local spice=$copy/build/spice/multa_ota.spice pattern count found
    while IFS=$'\t' read -r pattern count; do
        found=$(grep -cE "$pattern" "$spice" || true)
        [ "$found" -eq "$count" ] || fail "$set gives $count units for '$pattern', and the netlist has $found"
    done < <(counts "$set")

    # the kit's DRC and LVS, then the own checks that the kit's deck does not make
    local failures=()
    check_drc_lvs
    check_own
    join_failures
}

passed=0
missed=0
for set in "$@"; do
    name=$(basename "$set" .toml)
    key="multa:size_set:$name"
    start=$SECONDS
    run_set "$set"
    took=$((SECONDS - start))
    listed=false
    grep -q "^$key " "$pending" && listed=true
    if [ -z "$reason" ]; then
        $listed && fail "$name passes DRC and LVS but stands in $pending; remove the row $key"
        echo "ok    $name: drc, lvs and the own checks pass (${took} s)"
        passed=$((passed + 1))
    elif $listed; then
        echo "miss  $name, listed as $key in $pending: $reason (${took} s)"
        missed=$((missed + 1))
    else
        fail "$name: $reason"
    fi
done
echo "size sets: $passed pass, $missed listed misses"
