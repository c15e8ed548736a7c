#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# test_regenerate.sh    the blocks rebuilt from a size set, in both LVS decks
# ----------------------------------------------------------------------------
set -eu

cd "$(dirname "$0")/.."
root=$PWD
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT
copy=$scratch/copy
python=${PYTHON:-python3}
multa=$root/target/debug/multa
set=tests/cases/size_sets/m3_32.toml

fail() {
    echo "FAIL: $*" >&2
    exit 1
}

# ----------------------------------------------------------------------------
# Copy built from the set with M3 at 32 units
# ----------------------------------------------------------------------------

[ -x "$multa" ] || fail "no $multa; run make tool first"
[ -d build/tables ] || fail "no build/tables; run make tables first"
grep -q '^driver_units = 32$' "$set" || fail "$set does not give M3 32 units"
mkdir -p "$copy"
git ls-files -z | xargs -0 tar -cf - | tar -xf - -C "$copy"
mkdir -p "$copy/build"
[ -d build/leaf ] && cp -r build/leaf "$copy/build/"
ln -s "$root/build/tables" "$copy/build/tables"

for cell in multa_ota multa_bias multa_afe; do
    (cd "$copy" && "$multa" build $cell --sizes "$root/$set" >"$scratch/build.log" 2>&1) || { cat "$scratch/build.log" >&2; fail "multa build $cell --sizes $set failed in the copy"; }
done

units=$(grep -c '^XM3_M[0-9]* OUT N2 VDD VDD ' "$copy/build/spice/multa_ota.spice" || true)
[ "$units" -eq 32 ] || fail "the rebuilt netlist has $units M3 units, not 32"
echo "ok    the rebuilt netlist has 32 M3 units"

# ----------------------------------------------------------------------------
# Both LVS decks
# ----------------------------------------------------------------------------

if ! (cd "$copy" && "$python" scripts/klvs.py multa_ota multa_bias multa_afe --label PGATE --label NGATE \
        >"$scratch/klvs.log" 2>&1); then
    cat "$scratch/klvs.log" >&2
    fail "the kit's KLayout LVS does not match the rebuilt blocks"
fi
sed 's/^/ok    /' "$scratch/klvs.log"

if ! (cd "$copy" && signoff run signoff/afe.toml --only lvs >"$scratch/signoff.log" 2>&1); then
    cat "$scratch/signoff.log" >&2
    fail "signoff lvs did not run on the rebuilt blocks"
fi
grep -q '^PASS  lvs' "$scratch/signoff.log" || { cat "$scratch/signoff.log" >&2; fail "signoff lvs fails on the rebuilt blocks"; }
echo "ok    signoff lvs passes on the rebuilt multa_ota, multa_bias and multa_afe"
echo "regenerate: all checks pass"
