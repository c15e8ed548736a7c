#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# test_vss_metal.sh    Checks for the VSS metal check
# ----------------------------------------------------------------------------
set -eu

cd "$(dirname "$0")/.."
source tests/check_harness.sh
cases=build/vss_cases

# exit code and the whole output, one expected line per argument after the GDS and its options
expect() {
    expect_output "$1" checks/vss_metal.py "$2" "${@:3}"
}

# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

rm -rf "$cases"
"$python" tests/cases/vss_cases.py --out "$cases"

# ----------------------------------------------------------------------------
# Rings strapped to the pin
# ----------------------------------------------------------------------------

expect 0 "$cases/clean.gds" \
    "vss_metal clean: 1 p-tap region and 1 NMOS source/drain region on VSS reach it through metal"
echo "ok: a ring strapped by Metal1, Via1 and Metal2 to the pin, with its NMOS source on it, passes"

expect 0 "$cases/clean_stack.gds" \
    "vss_metal clean_stack: 1 p-tap region and 1 NMOS source/drain region on VSS reach it through metal"
echo "ok: a ring strapped through every via up to a label on the TopMetal2 pin datatype passes"

expect 0 "$cases/via_overlapping.gds" \
    "vss_metal via_overlapping: 1 p-tap region and 1 NMOS source/drain region on VSS reach it through metal"
echo "ok: a Via1 overlapping the ring's Metal1 by 5 nm passes"

expect 0 "$cases/label_on_edge.gds" \
    "vss_metal label_on_edge: 1 p-tap region and 1 NMOS source/drain region on VSS reach it through metal"
echo "ok: a label on the edge of the strap passes"

expect 0 "$cases/wrapped.gds --cell clean_inner" \
    "vss_metal clean_inner: 1 p-tap region and 1 NMOS source/drain region on VSS reach it through metal"
echo "ok: a subcell checked as top with --cell passes"

# ----------------------------------------------------------------------------
# Rings cut off from the pin
# ----------------------------------------------------------------------------

expect 1 "$cases/missing_via.gds" \
    "vss_metal missing_via: 0 of 1 p-tap region and 0 of 1 NMOS source/drain region on VSS reach it through metal, and 1 Metal1 island on p-tap does not" \
    "vss_metal missing_via: p-tap Activ at (-1.800, -1.800) um (lower left) has no Cont on metal that reaches VSS" \
    "vss_metal missing_via: NMOS source/drain Activ at (0.500, 2.500) um (centre) is tied to a p-tap by metal that does not reach VSS" \
    "vss_metal missing_via: the cut-off island is the Metal1 at (-1.800, -1.800) um (lower left), on 16.800 um2 of p-tap"
echo "ok: the strap without its one Via1 fails naming the ring and the source"

expect 1 "$cases/via_touching.gds" \
    "vss_metal via_touching: 0 of 1 p-tap region and 0 of 1 NMOS source/drain region on VSS reach it through metal, and 1 Metal1 island on p-tap does not" \
    "vss_metal via_touching: p-tap Activ at (-1.800, -1.800) um (lower left) has no Cont on metal that reaches VSS" \
    "vss_metal via_touching: NMOS source/drain Activ at (0.500, 2.500) um (centre) is tied to a p-tap by metal that does not reach VSS" \
    "vss_metal via_touching: the cut-off island is the Metal1 at (-1.800, -1.800) um (lower left), on 16.800 um2 of p-tap"
echo "ok: a Via1 that only touches the ring's Metal1 fails"

expect 1 "$cases/missing_top_via.gds" \
    "vss_metal missing_top_via: 0 of 1 p-tap region and 0 of 1 NMOS source/drain region on VSS reach it through metal, and 1 Metal1 island on p-tap does not" \
    "vss_metal missing_top_via: p-tap Activ at (-1.800, -1.800) um (lower left) has no Cont on metal that reaches VSS" \
    "vss_metal missing_top_via: NMOS source/drain Activ at (0.500, 2.500) um (centre) is tied to a p-tap by metal that does not reach VSS" \
    "vss_metal missing_top_via: the cut-off island is the Metal1 at (-1.800, -1.800) um (lower left), on 16.800 um2 of p-tap"
echo "ok: a stack to TopMetal2 without its TopVia1 fails"

expect 1 "$cases/substrate_ring.gds" \
    "vss_metal substrate_ring: 1 of 2 p-tap regions and 1 NMOS source/drain region on VSS reach it through metal, and 1 Metal1 island on p-tap does not" \
    "vss_metal substrate_ring: p-tap Activ at (6.800, -1.800) um (lower left) has no Cont on metal that reaches VSS" \
    "vss_metal substrate_ring: the cut-off island is the Metal1 at (6.800, -1.800) um (lower left), on 16.800 um2 of p-tap"
echo "ok: a ring joined to the strapped ring only through the substrate fails"

expect 1 "$cases/nmos_cut_off.gds" \
    "vss_metal nmos_cut_off: 1 of 2 p-tap regions and 0 of 1 NMOS source/drain region on VSS reach it through metal, and 1 Metal1 island on p-tap does not" \
    "vss_metal nmos_cut_off: p-tap Activ at (6.800, -1.800) um (lower left) has no Cont on metal that reaches VSS" \
    "vss_metal nmos_cut_off: NMOS source/drain Activ at (9.100, 2.500) um (centre) is tied to a p-tap by metal that does not reach VSS" \
    "vss_metal nmos_cut_off: the cut-off island is the Metal1 at (6.800, -1.800) um (lower left), on 16.800 um2 of p-tap"
echo "ok: an NMOS source strapped to a cut-off ring fails naming it"

expect 0 "$cases/tiles_joined.gds" \
    "vss_metal tiles_joined: 2 p-tap regions and 0 NMOS source/drain regions on VSS reach it through metal"
echo "ok: a tile whose ring abuts a strapped tile's and whose Metal1 joins it over the shared corners passes"

expect 1 "$cases/tile_cut_off.gds" \
    "vss_metal tile_cut_off: 1 of 2 p-tap regions and 0 NMOS source/drain regions on VSS reach it through metal, and 1 Metal1 island on p-tap does not" \
    "vss_metal tile_cut_off: p-tap Activ at (4.200, -1.800) um (lower left) in tile_b has no Cont on metal that reaches VSS" \
    "vss_metal tile_cut_off: the cut-off island is the Metal1 at (5.400, -1.800) um (lower left), on 28.440 um2 of p-tap"
echo "ok: a tile whose ring shares p+ Activ with a strapped tile's, but whose Metal1 is cut off, fails naming the tile"

expect 1 "$cases/stray_island.gds" \
    "vss_metal stray_island: 1 p-tap region and 1 NMOS source/drain region on VSS reach it through metal, and 1 Metal1 island on p-tap does not" \
    "vss_metal stray_island: the cut-off island is the Metal1 at (4.200, -0.600) um (lower left), on 16.800 um2 of p-tap"
echo "ok: a strapped ring with the Metal1 of one side cut from the rest fails naming that metal"

# ----------------------------------------------------------------------------
# Worst island
# ----------------------------------------------------------------------------

expect 1 "$cases/worst_right.gds" \
    "vss_metal worst_right: 1 of 3 p-tap regions and 0 NMOS source/drain regions on VSS reach it through metal, and 2 Metal1 islands on p-tap do not" \
    "vss_metal worst_right: p-tap Activ at (6.800, -1.800) um (lower left) has no Cont on metal that reaches VSS" \
    "vss_metal worst_right: p-tap Activ at (15.000, -2.200) um (lower left) has no Cont on metal that reaches VSS" \
    "vss_metal worst_right: worst of 2 cut-off islands is the Metal1 at (15.000, -2.200) um (lower left), on 29.600 um2 of p-tap"
echo "ok: of two cut-off rings the wider one on the right is named worst"

expect 1 "$cases/worst_left.gds" \
    "vss_metal worst_left: 1 of 3 p-tap regions and 0 NMOS source/drain regions on VSS reach it through metal, and 2 Metal1 islands on p-tap do not" \
    "vss_metal worst_left: p-tap Activ at (6.400, -2.200) um (lower left) has no Cont on metal that reaches VSS" \
    "vss_metal worst_left: p-tap Activ at (15.400, -1.800) um (lower left) has no Cont on metal that reaches VSS" \
    "vss_metal worst_left: worst of 2 cut-off islands is the Metal1 at (6.400, -2.200) um (lower left), on 29.600 um2 of p-tap"
echo "ok: of two cut-off rings the wider one on the left is named worst"

# ----------------------------------------------------------------------------
# Pin label
# ----------------------------------------------------------------------------

expect_failure "vss_metal no_label: no VSS label on a metal pin or text layer of the cell" \
    "$python" checks/vss_metal.py "$cases/no_label.gds"
echo "ok: a layout without a VSS label fails"

expect_failure "vss_metal wrapped: no VSS label on a metal pin or text layer of the cell" \
    "$python" checks/vss_metal.py "$cases/wrapped.gds"
echo "ok: a VSS label in a subcell only fails"

expect_failure "vss_metal label_off_metal: VSS label at (-5.005, -1.500) um lies on no Metal2" \
    "$python" checks/vss_metal.py "$cases/label_off_metal.gds"
echo "ok: a label 5 nm beside the strap fails"

expect_failure "vss_metal clean: no VDD label on a metal pin or text layer of the cell" \
    "$python" checks/vss_metal.py "$cases/clean.gds" --net VDD
echo "ok: --net names the label looked for"

# ----------------------------------------------------------------------------
# Input errors
# ----------------------------------------------------------------------------

expect_unreadable checks/vss_metal.py "$cases/garbled.gds"

head -c 200 "$cases/clean.gds" >"$scratch/truncated.gds"
expect_failure "truncated.gds is not a readable GDS" "$python" checks/vss_metal.py "$scratch/truncated.gds"
echo "ok: a truncated GDS fails"

expect_unknown_cell checks/vss_metal.py "$cases/clean.gds"

# copy of the check beside a scratch tech file
copy_check vss_metal.py

expect_failure "cannot read the tech file $tech" "$python" "$copied" "$cases/clean.gds"
echo "ok: a missing tech file fails"

grep -v '"constant": "TOPVIA2",' tech/sg13g2.json >"$tech"
expect_failure "has no Layer TOPVIA2" "$python" "$copied" "$cases/clean.gds"
echo "ok: a tech file without TopVia2 fails"

# ----------------------------------------------------------------------------
# Built block
# ----------------------------------------------------------------------------

gds=build/gds/multa_ota.gds
if [ ! -f "$gds" ]; then
    echo "FAIL: no $gds, run make layouts first" >&2
    exit 1
fi
expect_clean vss_metal checks/vss_metal.py "$gds"
