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
# Card values of capacitors_mod.lib and resistors_mod.lib at the typical
# corner and 27 C, where every temperature factor is 1.

# cap_cmim: C = cj w l + 2 cjsw (w + l), w and l in um
cmim_w=10         # um
cmim_l=10         # um
cmim_cj=1.5e-15   # F/um2, cap_carea of cap_typ
cmim_cjsw=40e-18  # F/um, cmim_core

# rppd: R = rsh l / (w + dw + xw) + 2 rzspec / w. The depletion term of
# r3_cmc is left out, as it moves R by about 5 ppm at 1.65 V on the body.
rppd_w=1          # um
rppd_l=5          # um
rppd_rsh=260      # ohm, rsh_rppd of res_typ
rppd_dw=0.006     # um, weff of the rppd subcircuit
rppd_xw=0.006     # um, res_rppd, added again inside r3_cmc
rppd_rzspec=35    # ohm um, each end

c_hand=$(awk -v w=$cmim_w -v l=$cmim_l -v cj=$cmim_cj -v cjsw=$cmim_cjsw \
    'BEGIN { printf "%.6e", cj * w * l + 2 * cjsw * (w + l) }')
r_hand=$(awk -v w=$rppd_w -v l=$rppd_l -v rsh=$rppd_rsh -v dw=$rppd_dw -v xw=$rppd_xw -v rz=$rppd_rzspec \
    'BEGIN { printf "%.6e", rsh * l / (w + dw + xw) + 2 * rz / w }')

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
one kit rppd of w = 1 um and l = 5 um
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
# Verdict
# ----------------------------------------------------------------------------

verdict "hand comparisons" "hand comparisons"
