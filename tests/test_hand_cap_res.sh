#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# test_hand_cap_res.sh    kit cap_cmim and rppd against hand values
# ----------------------------------------------------------------------------
set -eu

source "$(dirname "$0")/bench_harness.sh"
pdk_root=${PDK_ROOT:-/opt/pdk}
ngspice_dir=$pdk_root/ihp-sg13g2/libs.tech/ngspice
tolerance=0.01

for file in "$ngspice_dir/.spiceinit" \
    "$ngspice_dir/models/cornerCAP.lib" "$ngspice_dir/models/capacitors_mod.lib" \
    "$ngspice_dir/models/cornerRES.lib" "$ngspice_dir/models/resistors_mod.lib" \
    "$ngspice_dir/osdi/r3_cmc.osdi"; do
    if [ ! -f "$file" ]; then
        echo "FAIL: $file is missing" >&2
        exit 1
    fi
done

# kit .spiceinit in place of the plain one, for the OSDI models it loads
# from PDK_ROOT and PDK
cp "$ngspice_dir/.spiceinit" "$scratch/.spiceinit"
export PDK_ROOT=$pdk_root PDK=ihp-sg13g2

# ----------------------------------------------------------------------------
# Hand values
# ----------------------------------------------------------------------------
# Figures of tech/sg13g2.json, which gen_tech.py reads from capacitors_mod.lib
# and resistors_mod.lib at the typical corner. At 27 C every temperature
# factor is 1.

passive() {
    python3 - "$1" <<'READ'
import json, sys
with open("tech/sg13g2.json") as source:
    figure = json.load(source)["passives"][sys.argv[1]]["value"]
if isinstance(figure, bool) or not isinstance(figure, (int, float)):
    sys.exit("tech/sg13g2.json gives %s as %r, not a number" % (sys.argv[1], figure))
print(repr(float(figure)))
READ
}

cmim_cj=$(passive CMIM_AREA_CAPACITANCE)         # F/m2
cmim_cjsw=$(passive CMIM_SIDE_CAPACITANCE)       # F/m
rppd_rsh=$(passive RPPD_SHEET_RESISTANCE)        # ohm
rppd_rzspec=$(passive RPPD_HEAD_RESISTANCE)      # ohm m, each end
rppd_dw=$(passive RPPD_SUBCIRCUIT_WIDENING)      # m
rppd_xw=$(passive RPPD_MODEL_WIDENING)           # m

# cap_cmim: C = cj w l + 2 cjsw (w + l)
cmim_w=10         # um
cmim_l=10         # um

# rppd: R = rsh l / (w + dw + xw) + 2 rzspec / w. The depletion term of
# r3_cmc is left out, as it moves R by about 5 ppm at 1.65 V on the body.
rppd_w=1          # um
rppd_l=15.5       # um

c_hand=$(awk -v w=$cmim_w -v l=$cmim_l -v cj=$cmim_cj -v cjsw=$cmim_cjsw \
    'BEGIN { w *= 1e-6; l *= 1e-6; printf "%.6e", cj * w * l + 2 * cjsw * (w + l) }')
r_hand=$(awk -v w=$rppd_w -v l=$rppd_l -v rsh=$rppd_rsh -v dw=$rppd_dw -v xw=$rppd_xw -v rz=$rppd_rzspec \
    'BEGIN { w *= 1e-6; l *= 1e-6; printf "%.6e", rsh * l / (w + dw + xw) + 2 * rz / w }')

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

compare() {
    local deck=$1 name=$2 hand=$3 unit=$4 value
    if ! value=$(run_deck "$scratch/$deck" && figure "$name" "$scratch/$deck.log"); then
        fail "$deck: $value"
    elif awk -v value="$value" -v hand="$hand" -v tolerance=$tolerance \
        'BEGIN { error = value / hand - 1; if (error < 0) error = -error; exit !(error <= tolerance) }'; then
        echo "ok    $name = $value $unit, hand $hand $unit"
    else
        fail "$name = $value $unit, hand $hand $unit, more than $tolerance apart"
    fi
}

# ----------------------------------------------------------------------------
# cap_cmim
# ----------------------------------------------------------------------------

cat >"$scratch/cmim.sp" <<DECK
one kit cap_cmim of 10 x 10 um
.lib "$ngspice_dir/models/cornerCAP.lib" cap_typ
.temp 27

xcmim  top  0  cap_cmim w=${cmim_w}u l=${cmim_l}u
vtop   top  0  dc 0 ac 1

.control
set num_threads=1
set numdgt=10
ac lin 1 1meg 1meg
let c_cmim = abs(imag(i(vtop))) / (2 * pi * real(frequency))
print c_cmim
.endc
.end
DECK
compare cmim c_cmim "$c_hand" F

# ----------------------------------------------------------------------------
# rppd
# ----------------------------------------------------------------------------

# body at 1.65 V above bn and 10 uA, as in benches/prim_res.sp
cat >"$scratch/rppd.sp" <<DECK
one kit rppd of w = 1 um and l = 15.5 um
.lib "$ngspice_dir/models/cornerRES.lib" res_typ
.temp 27

xrppd   a  b  0  rppd w=${rppd_w}u l=${rppd_l}u b=0 ps=0.18u
vb      b  0  1.65
idrive  0  a  10u

.control
set num_threads=1
set numdgt=10
op
let r_rppd = (v(a) - v(b)) / i(vb)
print r_rppd
.endc
.end
DECK
compare rppd r_rppd "$r_hand" ohm

# ----------------------------------------------------------------------------
# Bench references
# ----------------------------------------------------------------------------
# prim_cap.sp and prim_res.sp type Cspec times area and Rspec times squares,
# as a deck can't read tech/sg13g2.json, so both are held here to its
# figures and to the units of the committed netlists.

if ! references=$(python3 - <<'REFERENCES' 2>&1
import json, re, sys

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def value(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?", text.lower())
    if match is None:
        sys.exit("unreadable value %s" % text)
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def reference(deck, name):
    with open(deck) as source:
        found = re.findall(r"^\.param %s = (\S+)$" % name, source.read(), re.MULTILINE)
    if len(found) != 1:
        sys.exit("%s sets %s %d times, expected once" % (deck, name, len(found)))
    return value(found[0])


def units(netlist, model, wanted):
    """Width and length of every unit of model whose two terminals pass wanted."""
    sizes = []
    with open(netlist) as source:
        for line in source:
            words = line.split()
            if len(words) > 3 and words[-3] == model and wanted(words[1], words[2]):
                size = dict(word.split("=") for word in words[-2:])
                sizes.append((value(size["w"]), value(size["l"])))
    if not sizes:
        sys.exit("%s has no unit of %s" % (netlist, model))
    return sizes


def compare(name, typed, expected, unit):
    if abs(typed / expected - 1) > 1e-9:
        sys.exit("%s = %.6g %s, the kit figure gives %.6g %s" % (name, typed, unit, expected, unit))
    print("ok    %s = %.6g %s, as the kit figure gives" % (name, typed, unit))


with open("tech/sg13g2.json") as source:
    passives = json.load(source)["passives"]

group = units("netlist/prim_cap.spice", "cap_cmim", lambda plus, minus: (plus, minus) == ("TA", "BOT"))
area = sum(w * l for w, l in group)
compare("cref", reference("benches/prim_cap.sp", "cref"), passives["CMIM_AREA_CAPACITANCE"]["value"] * area, "F")

# dummies have both ends on VSS
string = units("netlist/prim_res.spice", "rppd", lambda one, two: (one, two) != ("VSS", "VSS"))
squares = sum(l / w for w, l in string)
compare("rref", reference("benches/prim_res.sp", "rref"), passives["RPPD_SHEET_RESISTANCE"]["value"] * squares, "ohm")
REFERENCES
); then
    fail "$references"
else
    echo "$references"
fi

# ----------------------------------------------------------------------------
# Verdict
# ----------------------------------------------------------------------------

verdict "hand comparisons" "hand comparisons"
