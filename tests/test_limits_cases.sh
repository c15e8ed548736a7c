#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# test_limits_cases.sh    blocks sized again from tightened limits
# ----------------------------------------------------------------------------
set -eu

cd "$(dirname "$0")/.."
root=$PWD
cases=${LIMITS_CASES:-tests/cases/limits}
locked=signoff/afe.limits.toml
pending=signoff/pending
multa=$root/target/debug/multa
python_exe=${PYTHON_EXE:-/opt/eda/bin/python3}
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT
copy=$scratch/copy
# the subcircuits of multa_afe, whose own netlist holds only the two instances
base=$scratch/base.spice
blocks="multa_ota multa_bias"

source tests/copy_harness.sh

[ -x "$multa" ] || fail "no $multa; run make tool first"
[ -d build/tables ] || fail "no build/tables; run make tables first"
for cell in $blocks; do
    [ -f "build/spice/$cell.spice" ] || fail "no build/spice/$cell.spice; run make first"
    cat "build/spice/$cell.spice"
done >"$base"
set -- "$cases"/*.toml
[ -f "$1" ] || fail "no limits case in $cases"

# ----------------------------------------------------------------------------
# Copy of the project, whose build folder each case empties
# ----------------------------------------------------------------------------

make_copy

# the row that a case tightens, as "name bound limit", refused unless it is
# the only change from the locked limits and a tighter one
tightened() {
    python3 - "$locked" "$1" <<'EOF'
import sys, tomllib

def load(path):
    with open(path, "rb") as handle:
        return tomllib.load(handle)

locked, case = load(sys.argv[1]), load(sys.argv[2])
rows = {spec["name"]: spec for spec in locked["spec"]}
changed = []
if {k: v for k, v in case.items() if k != "spec"} != {k: v for k, v in locked.items() if k != "spec"}:
    sys.exit(f"{sys.argv[2]} changes more than rows")
if [spec["name"] for spec in case["spec"]] != list(rows):
    sys.exit(f"{sys.argv[2]} does not hold the rows of {sys.argv[1]} in their order")
for spec in case["spec"]:
    old = rows[spec["name"]]
    if spec == old:
        continue
    differs = {key for key in set(spec) | set(old) if spec.get(key) != old.get(key)}
    if differs == {"min"} and spec["min"] > old["min"]:
        changed.append((spec["name"], "min", spec["min"]))
    elif differs == {"max"} and spec["max"] < old["max"]:
        changed.append((spec["name"], "max", spec["max"]))
    else:
        sys.exit(f"{sys.argv[2]} changes row {spec['name']} in {sorted(differs)} without tightening it")
if len(changed) != 1:
    sys.exit(f"{sys.argv[2]} tightens {len(changed)} rows, not one")
name, bound, limit = changed[0]
print(name, bound, f"{limit:g}")
EOF
}

# instances of the rebuilt netlists whose count differs from the build of
# the locked limits, one line each
changes() {
    python3 - "$base" "$1" <<'EOF'
import re, sys
from collections import Counter

def units(path):
    with open(path) as handle:
        return Counter(re.sub(r"^(X\w+?_[A-Z]+)\d+ ", r"\1* ", line.strip())
                       for line in handle if line.startswith("X"))

old, new = units(sys.argv[1]), units(sys.argv[2])
for key in sorted(set(old) | set(new)):
    if old[key] != new[key]:
        print(f"        {key}: {old[key]} to {new[key]}")
EOF
}

# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

# outcome of one case in $reason, empty when it passes
run_case() {
    local case=$1 name=$2 log=$scratch/log row bound limit phrase start=$SECONDS
    local failures=()
    read -r row bound limit < <(tightened "$case") || fail "$case is no copy of $locked with one row tightened"
    [ "$bound" = min ] && phrase="at least $limit" || phrase="at most $limit"
    empty_build
    cp "$case" "$copy/signoff/limits_case.limits.toml"
    sed 's|^include = "signoff/afe.limits.toml"$|include = "signoff/limits_case.limits.toml"|' \
        "$copy/signoff/afe.toml" >"$copy/signoff/limits_case.toml"
    grep -q '^include = "signoff/limits_case.limits.toml"$' "$copy/signoff/limits_case.toml" \
        || fail "signoff/afe.toml does not include $locked on a line of its own"

    # sizes and blocks from the case
    if ! (cd "$copy" && "$multa" size ota --limits signoff/limits_case.limits.toml >"$log" 2>&1); then
        reason="sizing refuses it: $(tail -1 "$log")"
        return
    fi
    sed -n '/^predicted figures/,$p; /^The sizing predicts/p' "$log" | sed 's/^/      /'
    for cell in multa_ota multa_bias multa_afe; do
        if ! (cd "$copy" && "$multa" build $cell --limits signoff/limits_case.limits.toml >"$log" 2>&1); then
            reason="multa build $cell refuses it: $(grep -m1 'multa: ' "$log" || tail -1 "$log")"
            return
        fi
    done
    for cell in $blocks; do
        cat "$copy/build/spice/$cell.spice"
    done >"$scratch/case.spice"
    if cmp -s "$base" "$scratch/case.spice"; then
        failures+=("the sizes equal those of $locked, so the netlists of multa_ota and multa_bias are unchanged")
    else
        echo "      units changed from the sizes of $locked:"
        changes "$scratch/case.spice"
    fi
    echo "      sizes and blocks ($((SECONDS - start)) s)"

    # the kit's DRC and LVS
    local items
    start=$SECONDS
    check_drc_lvs
    echo "      signoff drc and lvs ($((SECONDS - start)) s)"

    # the schematic rows at the seven corners under the tightened limits
    start=$SECONDS
    if ! (cd "$copy" && signoff sim signoff/limits_case.toml loop range supply --schematic \
            --out build/signoff/limits_case >"$log" 2>&1); then
        failures+=("signoff sim fails: $(tail -1 "$log")")
    else
        grep '^row ' "$log" | sed 's/^/      /'
        grep -q "^row $row, .*($phrase)" "$log" || failures+=("signoff sim judges no row $row $phrase")
        items=$(grep '^row ' "$log" | grep -v ', met on the schematic: ' | sed -E 's/^row ([^,]+),.*/\1/' \
            | paste -sd ' ' - || true)
        [ -z "$items" ] || failures+=("the schematic misses $items")
    fi
    echo "      signoff sim of loop, range and supply ($((SECONDS - start)) s)"

    # the own checks that the kit's deck does not make
    start=$SECONDS
    check_own
    echo "      own checks ($((SECONDS - start)) s)"

    join_failures
}

passed=0
missed=0
for case in "$@"; do
    name=$(basename "$case" .toml)
    key="multa:limits_case:$name"
    start=$SECONDS
    echo "case  $name"
    reason=""
    run_case "$case" "$name"
    took=$((SECONDS - start))
    listed=false
    grep -q "^$key " "$pending" && listed=true
    if [ -z "$reason" ]; then
        $listed && fail "$name passes but stands in $pending; remove the row $key"
        echo "ok    $name: new sizes, drc, lvs and the own checks pass, the schematic meets every row (${took} s)"
        passed=$((passed + 1))
    elif $listed; then
        echo "miss  $name, listed as $key in $pending: $reason (${took} s)"
        missed=$((missed + 1))
    else
        fail "$name: $reason"
    fi
done
echo "limits cases: $passed pass, $missed listed misses"
