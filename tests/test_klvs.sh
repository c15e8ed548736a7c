#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# test_klvs.sh    Checks for the kit KLayout LVS runs
# ----------------------------------------------------------------------------
set -eu

cd "$(dirname "$0")/.."
pdk_root=${PDK_ROOT:-/opt/pdk}
klayout=${MULTA_KLAYOUT:-klayout}
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT
runs=$scratch/runs

expect_match() {
    local cell=$1 output
    shift
    if ! output=$("$@" 2>&1) || [ "$output" != "klvs $cell: match" ]; then
        echo "FAIL: $* did not give exactly 'klvs $cell: match'" >&2
        echo "$output" >&2
        exit 1
    fi
}

expect_failure() {
    local cell=$1 pattern=$2 log=$scratch/log
    shift 2
    if "$@" >"$log" 2>&1; then
        echo "FAIL: $* succeeded" >&2
        cat "$log" >&2
        exit 1
    else
        local got=$?
        if [ "$got" -ne 1 ] || ! grep -q -- "klvs $cell: " "$log" || ! grep -q -- "$pattern" "$log"; then
            echo "FAIL: $* gave exit $got, expected 1 naming $cell and $pattern" >&2
            cat "$log" >&2
            exit 1
        fi
    fi
}

# ----------------------------------------------------------------------------
# Built cell
# ----------------------------------------------------------------------------

cdl=build/cdl/prim_nmos_array.cdl
expect_match prim_nmos_array python3 scripts/klvs.py --out "$runs" prim_nmos_array
cp "$runs/prim_nmos_array/prim_nmos_array.lvsdb" "$scratch/whole.lvsdb"
echo "ok: prim_nmos_array matches"

# leading 1 on the first W, which changes any value
sed -E '0,/^M.* W=/s/ W=/ W=1/' "$cdl" >"$scratch/wide.cdl"
changed=$(diff "$cdl" "$scratch/wide.cdl" | grep -c '^> M.* W=1' || true)
[ "$changed" -eq 1 ] || { echo "FAIL: sed changed $changed device lines, not 1" >&2; exit 1; }
expect_failure prim_nmos_array "device only in the netlist" \
    python3 scripts/klvs.py --netlist "$scratch/wide.cdl" --out "$runs" prim_nmos_array
echo "ok: one changed W fails"

# ----------------------------------------------------------------------------
# Top cell of blocks
# ----------------------------------------------------------------------------

# the deck takes the labels of the reference's gate lines for pins
expect_failure multa_afe "pin only in the layout: NGATE, PGATE" \
    python3 scripts/klvs.py --out "$runs" multa_afe
expect_failure multa_afe "pin only in the layout: NGATE$" \
    python3 scripts/klvs.py --label PGATE --out "$runs" multa_afe
expect_match multa_afe python3 scripts/klvs.py --label PGATE --label NGATE --out "$runs" multa_afe
echo "ok: multa_afe matches with both gate-line labels named, and fails with one left out"

# a called block without a netlist of its own
sed 's/ multa_bias$/ multa_nobias/' build/cdl/multa_afe.cdl >"$scratch/multa_afe.cdl"
grep -q ' multa_nobias$' "$scratch/multa_afe.cdl" || { echo "FAIL: sed renamed no call" >&2; exit 1; }
expect_failure multa_afe "calls multa_nobias, which has no netlist" \
    python3 scripts/klvs.py --netlist "$scratch/multa_afe.cdl" --label PGATE --label NGATE --out "$runs" multa_afe
echo "ok: a call of a block without a netlist fails"

# ----------------------------------------------------------------------------
# Missing inputs and broken runs
# ----------------------------------------------------------------------------

expect_failure prim_nmos_array "no netlist" \
    python3 scripts/klvs.py --netlist "$scratch/none.cdl" --out "$runs" prim_nmos_array
expect_failure prim_nmos_array "no layout" \
    python3 scripts/klvs.py --layout "$scratch/none.gds" --out "$runs" prim_nmos_array
echo "ok: a missing CDL or GDS fails"

mkdir "$scratch/empty"
expect_failure prim_nmos_array "no run_lvs.py" \
    env PDK_ROOT="$scratch/empty" python3 scripts/klvs.py --out "$runs" prim_nmos_array
echo "ok: a missing run_lvs.py fails"

fake=$scratch/fake/ihp-sg13g2/libs.tech/klayout/tech/lvs
mkdir -p "$fake"
echo 'raise SystemExit(3)' >"$fake/run_lvs.py"
expect_failure prim_nmos_array "exited with 3" \
    env PDK_ROOT="$scratch/fake" python3 scripts/klvs.py --out "$runs" prim_nmos_array
echo 'print("no report")' >"$fake/run_lvs.py"
expect_failure prim_nmos_array "wrote no report" \
    env PDK_ROOT="$scratch/fake" python3 scripts/klvs.py --out "$runs" prim_nmos_array
echo "ok: a crashed run and a run without report fail"

# ----------------------------------------------------------------------------
# Report reader
# ----------------------------------------------------------------------------

# copy kept from the match, as later runs replaced its run folder
report=$scratch/whole.lvsdb
expect_match prim_nmos_array python3 scripts/klvs.py --report-only "$report" prim_nmos_array

size=$(wc -c <"$report")
head -c $((size / 2)) "$report" >"$scratch/half.lvsdb"
expect_failure prim_nmos_array "cannot be read" \
    python3 scripts/klvs.py --report-only "$scratch/half.lvsdb" prim_nmos_array

# cut at the start of the xref section, with every bracket closed
sed '/^Z($/,$d' "$report" >"$scratch/no_xref.lvsdb"
expect_failure prim_nmos_array "0 xref sections" \
    python3 scripts/klvs.py --report-only "$scratch/no_xref.lvsdb" prim_nmos_array
echo "ok: a truncated report fails and the whole copy matches"

# ----------------------------------------------------------------------------
# Leaf cases
# ----------------------------------------------------------------------------

mkdir -p build/klvs_cases "$scratch/klayout"
KLAYOUT_PATH=$pdk_root/ihp-sg13g2/libs.tech/klayout TMPDIR=$scratch/klayout \
    "$klayout" -zz -r tests/cases/klvs_leaves.py -rd out=build/klvs_cases
for leaf in leaf_nmos_hv leaf_pmos_hv leaf_ptap_ring leaf_ntap; do
    expect_match "$leaf" python3 scripts/klvs.py --layout "build/klvs_cases/$leaf.gds" \
        --netlist "tests/cases/klvs/$leaf.cdl" --out build/klvs_cases/lvs "$leaf"
    echo "ok: $leaf matches tests/cases/klvs/$leaf.cdl"
done

# the deck alone passes this netlist, as it purges the open VSS port
sed 's/ VSS sg13_hv_nmos/ sub sg13_hv_nmos/' tests/cases/klvs/leaf_ptap_ring.cdl >"$scratch/ring_open.cdl"
expect_failure leaf_ptap_ring "port VSS" \
    python3 scripts/klvs.py --layout build/klvs_cases/leaf_ptap_ring.gds \
    --netlist "$scratch/ring_open.cdl" --out "$runs" leaf_ptap_ring
echo "ok: an NMOS bulk off the p-tap ring's net fails"
