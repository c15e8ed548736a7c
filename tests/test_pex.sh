#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# test_pex.sh    klayout-pex flattening, names and comparison on known cases
# ----------------------------------------------------------------------------
set -eu

cd "$(dirname "$0")/.."
cases=tests/cases/pex
schematic=$cases/schematic
python_exe=${PYTHON_EXE:-/opt/eda/bin/python3}
source tests/pex_harness.sh

for script in scripts/pex_compare.py scripts/pex_netlist.py scripts/pex_flatten.py; do
    [ -f "$script" ] || { echo "FAIL: $script is missing" >&2; exit 1; }
done

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

# A kpex case, or a path, for the comparison with Magic's case MAGIC.
compare() {
    local kpex=$1 magic=$2
    shift 2
    [[ $kpex == */* ]] || kpex=$cases/$kpex
    run python3 scripts/pex_compare.py "$kpex" "$cases/$magic" --schematic "$schematic" "$@"
}

# The command must pass and print the lines on stdin.
expect_lines() {
    local name=$1
    if [ "$status" -ne 0 ]; then
        fail "$name: exit $status, $(cat "$scratch/err")"
    elif ! diff -u - "$scratch/out" >"$scratch/diff"; then
        fail "$name printed another table:"
        cat "$scratch/diff" >&2
    else
        echo "ok    $name"
    fi
}

# The comparison must pass and name the worst net.
expect_worst() {
    local name=$1 want=$2
    if [ "$status" -ne 0 ]; then
        fail "$name: exit $status, $(cat "$scratch/err")"
    elif ! grep -q "^worst: $want," "$scratch/out"; then
        fail "$name: $(tail -n 1 "$scratch/out"), expected the worst net $want"
    else
        echo "ok    $name: $(tail -n 1 "$scratch/out")"
    fi
}

# A copy of a kpex case with the sed script applied, at scratch/NAME.spice.
variant() {
    local name=$1 case=$2 script=$3
    sed -e "$script" "$cases/$case" >"$scratch/$name.spice"
    cmp -s "$cases/$case" "$scratch/$name.spice" && { fail "variant $name changed nothing"; return 1; }
    return 0
}

# A variant of a kpex case, compared with Magic's case of its cell, must fail.
expect_variant_failure() {
    local name=$1 variant=$2 case=$3 script=$4 reason=$5 cell=${3%.spice}
    variant "$variant" "$case" "$script"
    compare "$scratch/$variant.spice" "${cell}_magic.spice" --cell "multa_$cell"
    expect_failure "$name" "$reason"
}

# ----------------------------------------------------------------------------
# Known sums
# ----------------------------------------------------------------------------

compare ota.spice ota_magic.spice --cell multa_ota
expect_lines "ota.spice against ota_magic.spice" <<'LINES'
net         magic_ff     kpex_ff  kpex/magic
N1           10.0000      7.0000       0.700
N2           20.0000     24.0000       1.200
CZ            5.0000      5.0000       1.000
OUT          40.0000     36.0000       0.900
total        77.0000     66.2000       0.860
worst: N1, kpex/magic 0.700, within a factor of 2
LINES

# the inner nets of XOTA by hierarchical name, OUT by the net of multa_afe it is bound to
compare afe.spice afe_magic.spice --cell multa_afe
expect_lines "afe.spice against afe_magic.spice" <<'LINES'
net         magic_ff     kpex_ff  kpex/magic
N1           10.0000      7.0000       0.700
N2           20.0000     24.0000       1.200
CZ            5.0000      5.0000       1.000
OUT          40.0000     36.0000       0.900
total        88.0000     76.2000       0.866
worst: N1, kpex/magic 0.700, within a factor of 2
LINES

# two units written as one of m=2 count twice
variant ota_m2 ota.spice '/^X\$11 /d; s/^\(X\$10 .*\) m=1$/\1 m=2/'
compare "$scratch/ota_m2.spice" ota_magic.spice --cell multa_ota
expect_worst "two cap_cmim units as one of m=2" N1

# ----------------------------------------------------------------------------
# Worst net, in both orders
# ----------------------------------------------------------------------------

compare ota.spice ota_magic.spice --cell multa_ota N1 N2 CZ OUT
expect_worst "worst N1 first" N1
compare ota.spice ota_magic.spice --cell multa_ota OUT CZ N2 N1
expect_worst "worst N1 last" N1

# N1 at 0.8 and OUT at 0.6
variant worst_out ota.spice 's/^Cext_1 N1 VDD 4f/Cext_1 N1 VDD 5f/; s/^Cext_10 OUT VSS 20f/Cext_10 OUT VSS 8f/'
compare "$scratch/worst_out.spice" ota_magic.spice --cell multa_ota N1 N2 CZ OUT
expect_worst "worst OUT last" OUT
compare "$scratch/worst_out.spice" ota_magic.spice --cell multa_ota OUT CZ N2 N1
expect_worst "worst OUT first" OUT

# ----------------------------------------------------------------------------
# Factor of 2, just inside and just past
# ----------------------------------------------------------------------------

# N1 is Cext_1 + 3 fF against 10 fF of Magic
for row in "2.1 0.510 pass" "1.9 0.490 fail" "16.9 1.990 pass" "17.1 2.010 fail"; do
    read -r value ratio verdict <<<"$row"
    variant "n1_$value" ota.spice "s/^Cext_1 N1 VDD 4f/Cext_1 N1 VDD ${value}f/"
    compare "$scratch/n1_$value.spice" ota_magic.spice --cell multa_ota
    if [ "$verdict" = pass ]; then
        expect_worst "N1 at $ratio of Magic" N1
    else
        expect_failure "N1 at $ratio of Magic" "net N1 of multa_ota: kpex/magic $ratio, beyond a factor of 2"
    fi
done

# ----------------------------------------------------------------------------
# cap_cmim units, before any comparison
# ----------------------------------------------------------------------------

compare ota_cmim_as_wiring.spice ota_magic.spice --cell multa_ota
expect_failure "Miller capacitor as wiring" \
    "holds 0 cap_cmim units and the schematic of multa_ota 2, .* refused before any comparison"
compare ota_one_cmim.spice ota_magic.spice --cell multa_ota
expect_failure "one cap_cmim of two" "holds 1 cap_cmim units and the schematic of multa_ota 2"
expect_variant_failure "one cap_cmim of two in multa_afe" afe_one_cmim afe.spice '/^X\$17 /d' \
    "holds 1 cap_cmim units and the schematic of multa_afe 2"

# ----------------------------------------------------------------------------
# Names
# ----------------------------------------------------------------------------

expect_variant_failure "unmapped instance" no_instance afe.spice 's/^Cext_1 XOTA.N1 /Cext_1 XFOO.N1 /' \
    "no_instance.spice:[0-9]+: hierarchical name XFOO.N1 maps to no instance of multa_afe"

expect_variant_failure "unmapped net" no_net afe.spice 's/^Cext_3 XOTA.N1 XOTA.TAIL /Cext_3 XOTA.N1 XOTA.N9 /' \
    "no_net.spice:[0-9]+: hierarchical name XOTA.N9 maps to no net of multa_ota"

expect_variant_failure "one net with two names" two_nets afe.spice 's/^Cext_2 XOTA.N1 XOTA.N2 /Cext_2 XOTA.N1|XOTA.N2 VDD /' \
    "carries the schematic's nets XOTA.N1, XOTA.N2"

expect_variant_failure "label of no net" stray_label afe.spice 's/^Cext_14 INN INP /Cext_14 INN FOO /' \
    "label FOO names no net of multa_afe"

expect_variant_failure "netlist of a hierarchical layout" hierarchical afe.spice 's/^Cext_1 /X$99 OUT INN IBIAS INP VDD VSS multa_ota\nCext_1 /' \
    "calls subcircuit multa_ota, so the layout was not flattened"

expect_variant_failure "net without capacitors" no_cz ota.spice '/^Cext_[0-9]* .*CZ /d' \
    "holds no capacitor on net CZ"

sed '/cz/d' "$cases/ota_magic.spice" >"$scratch/magic_no_cz.spice"
run python3 scripts/pex_compare.py "$cases/ota.spice" "$scratch/magic_no_cz.spice" --cell multa_ota \
    --schematic "$schematic"
expect_failure "Magic's netlist without CZ" "holds no net CZ"

# ----------------------------------------------------------------------------
# Broken input
# ----------------------------------------------------------------------------

compare missing.spice ota_magic.spice --cell multa_ota
expect_failure "missing kpex netlist" "cannot read .*missing.spice"
compare ota.spice missing_magic.spice --cell multa_ota
expect_failure "missing Magic netlist" "cannot read .*missing_magic.spice"
run python3 scripts/pex_compare.py "$cases/ota.spice" "$cases/ota_magic.spice" --cell multa_ota --schematic "$scratch"
expect_failure "missing schematic" "cannot read .*multa_ota.spice"

expect_variant_failure "garbled value" garbled_value ota.spice 's/^Cext_4 N2 VDD 14f/Cext_4 N2 VDD 14.0.0f/' \
    "garbled_value.spice:[0-9]+: unparsed capacitor value '14.0.0f'"

expect_variant_failure "garbled line" garbled_line ota.spice 's/^Cext_4 N2 VDD 14f/Cext_4 N2 14f/' \
    "garbled_line.spice:[0-9]+: unparsed capacitor line"

expect_variant_failure "element of no known kind" stray_element ota.spice 's/^Cext_14 /L1 INN INP 1n\nCext_14 /' \
    "stray_element.spice:[0-9]+: unparsed line 'L1 INN INP 1n'"

expect_variant_failure "netlist cut short" cut_short ota.spice '/^.ENDS/d' \
    "has no .ends, so the file is cut short"

compare ota.spice ota_magic.spice --cell multa_afe
expect_failure "netlist of another cell" "ota.spice holds no .subckt multa_afe"

gzip -n -c "$cases/ota.spice" >"$scratch/binary.spice"
compare "$scratch/binary.spice" ota_magic.spice --cell multa_ota
expect_failure "binary netlist" "binary.spice is not a text netlist"

# ----------------------------------------------------------------------------
# Sign-off netlist
# ----------------------------------------------------------------------------

run python3 scripts/pex_netlist.py "$cases/afe.spice" --cell multa_afe --schematic "$schematic"
expect_lines "afe.spice written flat" <"$cases/afe_flat.spice"

run python3 scripts/pex_netlist.py "$cases/ota.spice" --cell multa_ota --schematic "$schematic"
if [ "$status" -ne 0 ]; then
    fail "ota.spice written flat: exit $status, $(cat "$scratch/err")"
elif [ "$(grep -c 'pre_layout=0' "$scratch/out")" -ne 8 ] || grep -q 'sg13_hv.*pre_layout=0.*pre_layout' "$scratch/out"; then
    fail "ota.spice written flat: the 8 MOS do not each take pre_layout=0 once"
elif ! grep -q '^\.subckt multa_ota INP INN OUT IBIAS VDD VSS$' "$scratch/out"; then
    fail "ota.spice written flat: $(grep -i '^\.subckt' "$scratch/out"), not the schematic's ports"
else
    echo "ok    ota.spice written flat with the schematic's ports and pre_layout=0 on each MOS"
fi

variant given_pre_layout ota.spice 's/^\(X\$1 .*\)$/\1 pre_layout=0/'
run python3 scripts/pex_netlist.py "$scratch/given_pre_layout.spice" --cell multa_ota --schematic "$schematic"
if [ "$status" -ne 0 ] || [ "$(grep -c 'pre_layout=0' "$scratch/out")" -ne 8 ]; then
    fail "a MOS that has pre_layout=0 got it again"
else
    echo "ok    a MOS that has pre_layout=0 keeps it once"
fi

# IBIAS on no net of the extraction
variant no_port ota.spice 's/ IBIAS N2 / N2 /; /^X\$[567] /,+1d; /^Cext_12 /d'
run python3 scripts/pex_netlist.py "$scratch/no_port.spice" --cell multa_ota --schematic "$schematic"
expect_failure "schematic port on no net" "port IBIAS of the schematic is on no net of the kpex netlist"

run python3 scripts/pex_netlist.py "$scratch/no_instance.spice" --cell multa_afe --schematic "$schematic"
expect_failure "unmapped name written flat" "hierarchical name XFOO.N1 maps to no instance of multa_afe"

# ----------------------------------------------------------------------------
# Flat copy
# ----------------------------------------------------------------------------

# Draw a multa_afe with its blocks, the OTA NTIMES and its labels LABELS, into scratch/afe.gds.
draw() {
    "$python_exe" - "$scratch/afe.gds" "$1" "$2" <<'PY'
import sys
import klayout.db as db
path, times, labels = sys.argv[1], int(sys.argv[2]), sys.argv[3].split(",")
layout = db.Layout()
label = layout.layer(30, 25)
metal = layout.layer(30, 0)
ota, bias, top = layout.create_cell("multa_ota"), layout.create_cell("multa_bias"), layout.create_cell("multa_afe")
for index, name in enumerate(labels):
    ota.shapes(metal).insert(db.Box(0, index * 1000, 5000, index * 1000 + 300))
    ota.shapes(label).insert(db.Text(name, db.Trans(db.Vector(100, index * 1000 + 150))))
bias.shapes(label).insert(db.Text("X", db.Trans(0, 0)))
bias.shapes(label).insert(db.Text("PG", db.Trans(0, 500)))
top.shapes(label).insert(db.Text("OUT", db.Trans(0, -500)))
for index in range(times):
    top.insert(db.CellInstArray(ota.cell_index(), db.Trans(db.Vector(0, 10000 * (index + 1)))))
top.insert(db.CellInstArray(bias.cell_index(), db.Trans(db.Vector(20000, 0))))
layout.write(path)
PY
}

flatten() {
    run "$python_exe" scripts/pex_flatten.py "$1" --cell multa_afe --schematic "$schematic" --cdl "$scratch/cdl" \
        --out "$scratch/flat"
}

mkdir -p "$scratch/cdl"
for view in "$schematic"/*.spice; do cp "$view" "$scratch/cdl/$(basename "$view" .spice).cdl"; done

draw 1 "N1,OUT,IBIAS"
flatten "$scratch/afe.gds"
if [ "$status" -ne 0 ]; then
    fail "flat copy: exit $status, $(cat "$scratch/err")"
else
    labels=$("$python_exe" -c "
import sys, klayout.db as db
layout = db.Layout(); layout.read(sys.argv[1])
print(' '.join(sorted(shape.text_string for index in layout.layer_indexes()
                      for shape in layout.top_cell().shapes(index).each() if shape.is_text())),
      len(list(layout.each_cell())))" "$scratch/flat/multa_afe.gds")
    if [ "$labels" != "OUT XBIAS.X XOTA.N1 1" ]; then
        fail "flat copy holds the labels and cell count '$labels', not 'OUT XBIAS.X XOTA.N1 1'"
    elif [ "$(grep -ci '^\.subckt' "$scratch/flat/multa_afe.cdl")" -ne 3 ]; then
        fail "flat copy: multa_afe.cdl does not hold the three subcircuits"
    else
        echo "ok    flat copy labels XOTA.N1 and XBIAS.X, drops the block ports and keeps OUT of the top"
    fi
fi

draw 2 "N1"
flatten "$scratch/afe.gds"
expect_failure "block placed twice" "multa_afe places multa_ota 2 times"

draw 1 "N1,FOO"
flatten "$scratch/afe.gds"
expect_failure "label of no net of the block" "label FOO of multa_ota names no net of its schematic"

flatten "$scratch/missing.gds"
expect_failure "missing layout" "cannot read .*missing.gds"

draw 1 "N1"
rm "$scratch/cdl/multa_bias.cdl"
flatten "$scratch/afe.gds"
expect_failure "missing CDL view" "cannot read .*multa_bias.cdl"

# ----------------------------------------------------------------------------
# Verdict
# ----------------------------------------------------------------------------

if [ "$failures" -ne 0 ]; then
    echo "FAIL: $failures of the klayout-pex checks" >&2
    exit 1
fi
echo "klayout-pex flattening, names and comparison: all checks pass"
