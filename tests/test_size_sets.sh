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

fail() {
    echo "FAIL: $*" >&2
    exit 1
}

[ -x "$multa" ] || fail "no $multa; run make tool first"
[ -d build/tables ] || fail "no build/tables; run make tables first"
set -- "$sets"/*.toml
[ -f "$1" ] || fail "no size set in $sets"

# ----------------------------------------------------------------------------
# Copy of the project, whose build folder each set empties
# ----------------------------------------------------------------------------

mkdir -p "$copy"
git ls-files -z | xargs -0 tar -cf - | tar -xf - -C "$copy"
mkdir -p "$copy/build"
[ -d build/leaf ] && cp -r build/leaf "$copy/build/"
ln -s "$root/build/tables" "$copy/build/tables"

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
    rm -rf "$copy/build/spice" "$copy/build/cdl" "$copy/build/gds" "$copy/build/lef" "$copy/build/signoff"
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
    local failures=() items check
    if ! (cd "$copy" && signoff run signoff/afe.toml --only drc,lvs >"$log" 2>&1); then
        items=$(grep -E '^ +fail ' "$log" | sed -E 's/^ +fail ([^:]+):.*/\1/' | paste -sd ' ' - || true)
        failures+=("signoff fails ${items:-$(tail -1 "$log")}")
    elif ! grep -q '^PASS  drc' "$log" || ! grep -q '^PASS  lvs' "$log"; then
        failures+=("signoff passes no drc and lvs")
    fi
    for check in rules rings vss_metal; do
        if ! (cd "$copy" && "$python_exe" checks/$check.py build/gds/multa_afe.gds >"$log" 2>&1); then
            failures+=("checks/$check.py: $(grep -m1 -E ' [1-9][0-9]* violations' "$log" || grep -m1 -v '^ok' "$log" || true)")
        fi
    done
    if ! (cd "$copy" && "$python_exe" checks/centroid.py build/gds/multa_ota.gds --cell multa_ota_pair >"$log" 2>&1); then
        failures+=("checks/centroid.py: $(head -1 "$log")")
    fi
    if [ ${#failures[@]} -gt 0 ]; then
        reason=$(printf '%s; ' "${failures[@]}")
        reason=${reason%; }
    fi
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
