#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# test_rings.sh    Checks for the guard-ring check
# ----------------------------------------------------------------------------
set -eu

cd "$(dirname "$0")/.."
source tests/check_harness.sh
cases=build/rings_cases

# exit code and the whole output, one expected line per argument after the GDS and its options
expect() {
    expect_output "$1" checks/rings.py "$2" "${@:3}"
}

# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

rm -rf "$cases"
"$python" tests/cases/rings_cases.py --out "$cases"

# ----------------------------------------------------------------------------
# Closed rings
# ----------------------------------------------------------------------------

expect 0 "$cases/nmos_ring.gds" "rings nmos_ring: 1 NMOS in p-tap rings, 0 PMOS"
echo "ok: a thick-oxide NMOS in a closed p-tap ring passes"

expect 0 "$cases/nmos_ring_thin.gds" "rings nmos_ring_thin: 1 NMOS in p-tap rings, 0 PMOS"
echo "ok: a thin-oxide NMOS in a closed p-tap ring passes"

expect 0 "$cases/pmos_ring.gds" "rings pmos_ring: 0 NMOS, 1 PMOS in n-tap rings"
echo "ok: a PMOS in a closed n-tap ring passes"

expect 0 "$cases/both_rings.gds" "rings both_rings: 1 NMOS in p-tap rings, 1 PMOS in n-tap rings"
echo "ok: an NMOS and a PMOS, each in its ring, pass"

expect 0 "$cases/resistor_ring.gds" "rings resistor_ring: 0 NMOS, 0 PMOS, 1 resistor in p-tap rings"
echo "ok: a resistor in a closed p-tap ring passes"

expect 0 "$cases/mim_ring.gds" "rings mim_ring: 0 NMOS, 0 PMOS, 1 MIM capacitor in p-tap rings"
echo "ok: a MIM capacitor in a closed p-tap ring passes"

# ----------------------------------------------------------------------------
# Open rings and devices outside
# ----------------------------------------------------------------------------

expect 1 "$cases/nmos_ring_gap.gds" \
    "rings nmos_ring_gap: 0 of 1 NMOS in p-tap rings, 0 PMOS" \
    "rings nmos_ring_gap: thick-oxide NMOS at (1.500, 2.500) um lies in no closed p-tap ring"
echo "ok: a 5 nm gap in the p-tap ring fails"

expect 1 "$cases/nmos_ring_corners.gds" \
    "rings nmos_ring_corners: 0 of 1 NMOS in p-tap rings, 0 PMOS" \
    "rings nmos_ring_corners: thick-oxide NMOS at (1.500, 2.500) um lies in no closed p-tap ring"
echo "ok: a p-tap ring joined only at two corners fails"

expect 1 "$cases/nmos_ring_uncontacted.gds" \
    "rings nmos_ring_uncontacted: 0 of 1 NMOS in p-tap rings, 0 PMOS" \
    "rings nmos_ring_uncontacted: thick-oxide NMOS at (1.500, 2.500) um lies in no closed p-tap ring"
echo "ok: a p-tap ring without contacts fails"

expect 1 "$cases/nmos_outside_ring.gds" \
    "rings nmos_outside_ring: 0 of 1 NMOS in p-tap rings, 0 PMOS" \
    "rings nmos_outside_ring: thick-oxide NMOS at (9.900, 2.500) um lies in no closed p-tap ring"
echo "ok: an NMOS beside its closed ring fails"

expect 1 "$cases/pmos_ring_gap.gds" \
    "rings pmos_ring_gap: 0 NMOS, 0 of 1 PMOS in n-tap rings" \
    "rings pmos_ring_gap: thick-oxide PMOS at (1.500, 2.500) um lies in no closed n-tap ring"
echo "ok: a 5 nm gap in the n-tap ring fails"

expect 1 "$cases/mim_outside_ring.gds" \
    "rings mim_outside_ring: 0 NMOS, 0 PMOS, 0 of 1 MIM capacitor in p-tap rings" \
    "rings mim_outside_ring: MIM capacitor at (9.900, 2.500) um lies in no closed p-tap ring"
echo "ok: a MIM capacitor beside its closed ring fails"

# ----------------------------------------------------------------------------
# Nothing to check
# ----------------------------------------------------------------------------

for name in no_device metal_box empty; do
    expect 1 "$cases/$name.gds" \
        "rings $name: no MOS, resistor or MIM capacitor" \
        "rings $name: nothing to check, so the cell fails"
done
echo "ok: a ring without a device, one Metal1 box and an empty cell fail with nothing to check"

# ----------------------------------------------------------------------------
# Rings of the wrong kind
# ----------------------------------------------------------------------------

expect 1 "$cases/nmos_in_ntap_ring.gds" \
    "rings nmos_in_ntap_ring: 0 of 1 NMOS in p-tap rings, 0 PMOS" \
    "rings nmos_in_ntap_ring: thick-oxide NMOS at (1.500, 2.500) um lies in no closed p-tap ring, only in an n-tap ring"
echo "ok: an NMOS in an n-tap ring fails"

expect 1 "$cases/pmos_in_ptap_ring.gds" \
    "rings pmos_in_ptap_ring: 0 NMOS, 0 of 1 PMOS in n-tap rings" \
    "rings pmos_in_ptap_ring: thick-oxide PMOS at (1.500, 2.500) um lies in no closed n-tap ring, only in a p-tap ring"
echo "ok: a PMOS in a p-tap ring fails"

expect 1 "$cases/gate_in_psd.gds" \
    "rings gate_in_psd: 0 NMOS, 0 PMOS, 1 gate of neither kind" \
    "rings gate_in_psd: GatPoly on Activ at (1.500, 2.500) um is neither NMOS nor PMOS (in pSD outside NWell)"
echo "ok: a gate in pSD outside NWell fails as neither kind"

# ----------------------------------------------------------------------------
# Input errors
# ----------------------------------------------------------------------------

expect_unreadable checks/rings.py "$cases/garbled.gds"

head -c 200 "$cases/nmos_ring.gds" >"$scratch/truncated.gds"
expect_failure "truncated.gds is not a readable GDS" "$python" checks/rings.py "$scratch/truncated.gds"
echo "ok: a truncated GDS fails"

expect_unknown_cell checks/rings.py "$cases/nmos_ring.gds"

# copy of the check beside a scratch tech file
copy_check rings.py

expect_failure "cannot read the tech file $tech" "$python" "$copied" "$cases/nmos_ring.gds"
echo "ok: a missing tech file fails"

head -c 2000 tech/sg13g2.json >"$tech"
expect_failure "sg13g2.json is not valid JSON" "$python" "$copied" "$cases/nmos_ring.gds"
echo "ok: a truncated tech file fails"

sed -E 's/^( *\{"constant": "ACTIV", .*"layer": +)1,/\1"one",/' tech/sg13g2.json >"$tech"
expect_failure 'the layer of ACTIV is "one", not a whole number' "$python" "$copied" "$cases/nmos_ring.gds"
echo "ok: a layer number that is no number fails"

grep -v '"constant": "NWELL",' tech/sg13g2.json >"$tech"
expect_failure "has no Layer NWELL" "$python" "$copied" "$cases/nmos_ring.gds"
echo "ok: a tech file without NWell fails"

# ----------------------------------------------------------------------------
# Built cells
# ----------------------------------------------------------------------------

shopt -s nullglob
built=(build/gds/prim_*.gds)
if [ ${#built[@]} -eq 0 ]; then
    echo "FAIL: no build/gds/prim_*.gds, run make layouts first" >&2
    exit 1
fi
for gds in "${built[@]}"; do
    expect_clean rings checks/rings.py "$gds"
done
