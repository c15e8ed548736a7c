#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# test_gen_tech.sh    Checks for the SG13G2 tech generator
# ----------------------------------------------------------------------------
set -eu

cd "$(dirname "$0")/.."
pdk_root=${PDK_ROOT:-/opt/pdk}
kit_json=$pdk_root/ihp-sg13g2/libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json
kit_models=$pdk_root/ihp-sg13g2/libs.tech/ngspice/models
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT

expect_failure() {
    local status=$1 pattern=$2 log=$scratch/log
    shift 2
    if "$@" >"$log" 2>&1; then
        echo "FAIL: $* succeeded" >&2
        exit 1
    else
        local got=$?
        if [ "$got" -ne "$status" ] || ! grep -q -- "$pattern" "$log"; then
            echo "FAIL: $* gave exit $got, expected $status naming $pattern" >&2
            cat "$log" >&2
            exit 1
        fi
    fi
}

# ----------------------------------------------------------------------------
# Committed file
# ----------------------------------------------------------------------------

python3 scripts/gen_tech.py --check
echo "ok: committed tech/sg13g2.json matches the kit"

sed -E 's/^( *"M1_E": +)220,/\1230,/' tech/sg13g2.json >"$scratch/stale.json"
expect_failure 1 "stale from line" python3 scripts/gen_tech.py --check --out "$scratch/stale.json"
echo "ok: a stale copy fails naming the line"

# Layer numbers drawn by the SG13_dev PCells
python3 - <<'CHECK'
import json, sys
with open("tech/sg13g2.json") as source:
    layers = dict((entry["constant"], (entry["layer"], entry["datatype"])) for entry in json.load(source)["layers"])
expected = {"ACTIV": (1, 0), "GATPOLY": (5, 0), "CONT": (6, 0), "METAL1": (8, 0), "METAL1_PIN": (8, 2),
            "THICKGATEOX": (44, 0)}
wrong = ["%s is %s, not %s" % (name, layers.get(name), pair) for name, pair in expected.items() if layers.get(name) != pair]
if wrong:
    sys.exit("FAIL: " + "; ".join(wrong))
CHECK
echo "ok: spot layer numbers agree with the PCells"

# ----------------------------------------------------------------------------
# Input errors
# ----------------------------------------------------------------------------

mkdir "$scratch/empty"
expect_failure 2 "sg13g2_tech.json" \
    env PDK_ROOT="$scratch/empty" python3 scripts/gen_tech.py --out "$scratch/empty.json"
echo "ok: empty PDK_ROOT fails naming the missing file"

sed -E 's/("Cnt_c": )[0-9.]+/\10.0033/' "$kit_json" >"$scratch/tech.json"
grep -q '"Cnt_c": 0.0033' "$scratch/tech.json"
expect_failure 2 "Cnt_c" \
    python3 scripts/gen_tech.py --json "$scratch/tech.json" --out "$scratch/bad.json"
echo "ok: a 3.3 nm rule fails naming Cnt_c"

kit_pcells=$(dirname "$kit_json")/sg13g2_tech_mod.json
sed -E 's/"nmosHV_minL": "[^"]*"/"nmosHV_minL": "0.4503u"/' "$kit_pcells" >"$scratch/pcells.json"
grep -q '"nmosHV_minL": "0.4503u"' "$scratch/pcells.json"
expect_failure 2 "nmosHV_minL" \
    python3 scripts/gen_tech.py --pcells "$scratch/pcells.json" --out "$scratch/bad.json"
echo "ok: an off-grid PCell limit fails naming nmosHV_minL"

sed -E 's/"nmosHV_maxW": "[^"]*",?//' "$kit_pcells" >"$scratch/pcells.json"
expect_failure 2 "nmosHV_maxW" \
    python3 scripts/gen_tech.py --pcells "$scratch/pcells.json" --out "$scratch/bad.json"
echo "ok: a missing PCell limit fails naming nmosHV_maxW"

# model cards of the passives, one garbled copy at a time
models=$scratch/models
reset_models() {
    rm -rf "$models"
    mkdir "$models"
    cp "$kit_models"/cornerCAP.lib "$kit_models"/capacitors_mod.lib "$kit_models"/cornerRES.lib \
        "$kit_models"/resistors_mod.lib "$models/"
}

# the first line names the copies in place of the kit's files
reset_models
python3 scripts/gen_tech.py --models "$models" --out "$scratch/models.json"
if ! cmp -s <(tail -n +2 "$scratch/models.json") <(tail -n +2 tech/sg13g2.json); then
    echo "FAIL: the copied model cards give other figures" >&2
    exit 1
fi
echo "ok: the copied model cards give the committed figures"

rm "$models/cornerRES.lib"
expect_failure 2 "missing kit file $models/cornerRES.lib" \
    python3 scripts/gen_tech.py --models "$models" --out "$scratch/bad.json"
echo "ok: a missing model file fails naming it"

reset_models
sed -i -E 's/^\+rzspec=.*/+rzspec=35u/' "$models/resistors_mod.lib"
grep -q 'rzspec=35u' "$models/resistors_mod.lib"
expect_failure 2 "rzspec of rppd = 35u, not a plain number" \
    python3 scripts/gen_tech.py --models "$models" --out "$scratch/bad.json"
echo "ok: a head resistance with a unit suffix fails naming rzspec"

reset_models
sed -i '/^\.LIB cap_typ$/,/^\.ENDL cap_typ$/{/cap_carea/d}' "$models/cornerCAP.lib"
expect_failure 2 "CJ of cmim_core = cap_carea, which cap_typ of $models/cornerCAP.lib does not set" \
    python3 scripts/gen_tech.py --models "$models" --out "$scratch/bad.json"
echo "ok: a typical corner without cap_carea fails naming it"

reset_models
sed -i '/^\.LIB res_wcs$/,/^\.ENDL res_wcs$/{/rsh_rppd/d}' "$models/cornerRES.lib"
expect_failure 2 "res_wcs of $models/cornerRES.lib does not set rsh_rppd" \
    python3 scripts/gen_tech.py --models "$models" --out "$scratch/bad.json"
echo "ok: a worst-case corner without rsh_rppd fails naming it"

reset_models
sed -i 's/^\.param cap_carea = 0\.9\*1\.5E-15/.param cap_carea = 0.9*cap_typ/' "$models/cornerCAP.lib"
expect_failure 2 "gives cap_carea of cap_bcs = 0.9.cap_typ, not a plain number" \
    python3 scripts/gen_tech.py --models "$models" --out "$scratch/bad.json"
echo "ok: a best-case capacitance that is no product of numbers fails"

reset_models
sed -i 's/^\.model res_rppd r3_cmc/.model res_rppd r/' "$models/resistors_mod.lib"
expect_failure 2 "res_rppd as r, not r3_cmc" \
    python3 scripts/gen_tech.py --models "$models" --out "$scratch/bad.json"
echo "ok: an rppd model other than r3_cmc fails"
