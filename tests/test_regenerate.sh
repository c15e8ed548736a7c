#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# test_regenerate.sh    multa_ota rebuilt with another unit count
# ----------------------------------------------------------------------------
set -eu

cd "$(dirname "$0")/.."
root=$PWD
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT
copy=$scratch/copy
python=${PYTHON:-python3}

fail() {
    echo "FAIL: $*" >&2
    exit 1
}

# ----------------------------------------------------------------------------
# Copy with M3 at 32 units
# ----------------------------------------------------------------------------

mkdir -p "$copy"
git ls-files -z | xargs -0 tar -cf - | tar -xf - -C "$copy"
mkdir -p "$copy/build"
[ -d build/leaf ] && cp -r build/leaf "$copy/build/"

sizes=$copy/crates/multa/src/blocks/ota.rs
sed -i 's/driver_units: 36,/driver_units: 32,/' "$sizes"
if cmp -s crates/multa/src/blocks/ota.rs "$sizes"; then
    fail "ota.rs has no line 'driver_units: 36,' to change"
fi
echo "ok    the copy sizes M3 with 32 units"

# Keep the copy's target folder under the project's own, so that a second run is incremental.
export CARGO_TARGET_DIR=$root/target/regenerate
(cd "$copy" && cargo build --locked --quiet) || fail "the copy does not build"
multa=$CARGO_TARGET_DIR/debug/multa
# multa_afe holds multa_ota, and multa_bias is drawn to its height
for cell in multa_ota multa_bias multa_afe; do
    (cd "$copy" && "$multa" build $cell >"$scratch/build.log" 2>&1) || { cat "$scratch/build.log" >&2; fail "multa build $cell failed in the copy"; }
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
