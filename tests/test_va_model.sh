#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# test_va_model.sh    Verilog-A model, its generator and its comparison
# ----------------------------------------------------------------------------
set -eu

cd "$(dirname "$0")/.."
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT
model=models/multa_ota.va
osdi=build/va/multa_ota.osdi
benches=(benches/ota_loop.sp benches/ota_op.sp benches/ota_slew.sp benches/ota_range.sp)
extracted_closing="Not a sign-off. Extracted netlists; runs in $scratch/runs/spec"

for tool in openvaf ngspice stdbuf; do
    command -v "$tool" >/dev/null || { echo "FAIL: $tool is not on PATH" >&2; exit 1; }
done
[ -f "$osdi" ] || { echo "FAIL: $osdi is missing, which make va-build writes" >&2; exit 1; }

# COMMAND after the first two words must fail and say SAYS
expect_failure() {
    local name=$1 says=$2
    shift 2
    if "$@" >"$scratch/log" 2>&1; then
        echo "FAIL: $name passed" >&2
        cat "$scratch/log" >&2
        exit 1
    fi
    if ! grep -qF -- "$says" "$scratch/log"; then
        echo "FAIL: $name did not say '$says'" >&2
        cat "$scratch/log" >&2
        exit 1
    fi
    echo "ok    $name fails"
}

expect_success() {
    local name=$1
    shift
    if ! "$@" >"$scratch/log" 2>&1; then
        echo "FAIL: $name failed" >&2
        cat "$scratch/log" >&2
        exit 1
    fi
    echo "ok    $name"
}

# a copy of FILE edited by the sed expression EDIT, which must change it
copy() {
    local file=$1 edit=$2 out=$3
    sed "$edit" "$file" >"$out"
    if cmp -s "$file" "$out"; then
        echo "FAIL: '$edit' left $file unchanged" >&2
        exit 1
    fi
}

# ----------------------------------------------------------------------------
# Compilation
# ----------------------------------------------------------------------------

copy "$model" 's/^endmodule$/endmodul/' "$scratch/broken.va"
expect_failure "a model that does not compile" "could not compile" \
    make -s va-build VA_MODEL="$scratch/broken.va" VA_OSDI="$scratch/broken.osdi"
[ ! -e "$scratch/broken.osdi" ] || { echo "FAIL: a failed compile left $scratch/broken.osdi" >&2; exit 1; }
echo "ok    a failed compile leaves no model"

# a redefined macro, which OpenVAF passes with a warning alone
copy "$model" 's/^`include "disciplines.vams"$/&\n`define M_TWO_PI 6.28/' "$scratch/warned.va"
expect_failure "a model that compiles with a warning" "could not compile" \
    make -s va-build VA_MODEL="$scratch/warned.va" VA_OSDI="$scratch/warned.osdi"

# ----------------------------------------------------------------------------
# Generator
# ----------------------------------------------------------------------------

# records of a loop of known poles and zero, A0 = 80 dB, p1 = 1 kHz,
# p2 = F2 and the zero at FZ, whose ugf and phases are found forward
hand_runs() {
    local f2=$1 fz=$2 folder=$scratch/runs
    rm -rf "$folder"
    mkdir -p "$folder/spec"
    printf '$ git rev-parse --short HEAD\nabc1234\n$ git status --porcelain -- crates\n' >"$folder/commit.txt"
    python3 - "$f2" "$fz" >"$folder/loop.txt" <<'EOF'
import math, sys
a0, f1 = 1e4, 1e3
f2, fz = float(sys.argv[1]), float(sys.argv[2])
gain = lambda f: a0 * math.hypot(1, f / fz) / (math.hypot(1, f / f1) * math.hypot(1, f / f2))
phase = lambda f: math.degrees(math.atan(f / fz) - math.atan(f / f1) - math.atan(f / f2))
low, high = f1, 1e10
for _ in range(200):
    middle = math.sqrt(low * high)
    low, high = (middle, high) if gain(middle) > 1 else (low, middle)
print(f"ota_loop tt: dc_gain_db={20 * math.log10(a0):.10g}, ugf_mhz={low / 1e6:.10g}, "
      f"pm_deg={180 + phase(low):.10g}, phase_2ugf_deg={phase(2 * low):.10g}")
EOF
    {
        echo '$ signoff sim signoff/afe.toml ota_loop ota_op ota_slew ota_range --corner tt --out runs'
        cat "$folder/loop.txt"
        echo 'ota_op tt: idd_ua=81.037, vos_mv=0.49821, vbias_v=0.63642, out_max_v=3.2939, out_min_v=1.1046e-08'
        echo 'ota_slew tt: sr_rise_vus=10.785, sr_fall_vus=9.63'
        echo 'ota_range tt: out_low_v=0.23204, out_high_v=3.0595'
        echo "$extracted_closing"
    } >"$folder/ota.txt"
    printf '%s\n' '$ signoff sim signoff/afe.toml offset --corner tt --samples 0 --out offset' \
        'offset tt: vos_mv=0.49955' "$extracted_closing" >"$folder/offset.txt"
    printf '%s\n' '$ signoff sim signoff/afe.toml offset --corner tt --samples 30 --out sigma' \
        'offset tt mismatch: vos_mv=-2.4259..3.3633(sigma 1.42)' \
        'row offset_sigma, met: 1.424092 mV (at most 2) at tt, sigma of 30 samples' \
        "$extracted_closing" >"$folder/sigma.txt"
    printf 'row,where,value,unit,netlist\noffset_sigma,"tt, sigma of 30 samples",1.4240917,mV,layout\n' \
        >"$folder/spec/values.csv"
}

generate() {
    local folder=$scratch/runs
    python3 scripts/va_model.py "$folder/commit.txt" "$folder/ota.txt" "$folder/offset.txt" "$folder/sigma.txt"
}

# the value of parameter NAME in the model on stdin
parameter() {
    sed -n "s/^    parameter real $1 *= *\([^ ;]*\).*/\1/p"
}

# The fit must give back p1, p2 and the zero within 0.1 %, and the model
# must compile. A right-half-plane zero above p2, as the Miller capacitor
# gives, and a left-half-plane zero below and above it.
for case in "3e7 -2e8" "3e7 1.5e7" "3e7 2e8"; do
    read -r f2 fz <<<"$case"
    hand_runs "$f2" "$fz"
    generate >"$scratch/hand.va"
    for pair in "f_pole1 1e3" "f_pole2 $f2" "f_zero $fz"; do
        read -r name want <<<"$pair"
        got=$(parameter "$name" <"$scratch/hand.va")
        if ! awk -v got="$got" -v want="$want" 'BEGIN { exit !(got != "" && (got / want - 1) ^ 2 < 1e-6) }'; then
            echo "FAIL: the fit of p2 = $f2 Hz and a zero at $fz Hz gave $name = '$got', not $want" >&2
            exit 1
        fi
    done
    expect_success "the fit of p2 = $f2 Hz and a zero at $fz Hz compiles" \
        openvaf --deny warnings "$scratch/hand.va" -o "$scratch/hand.osdi"
done

# the offset of the run without mismatch, the sigma of the run with it, both in volts
hand_runs 3e7 -2e8
generate >"$scratch/hand.va"
for pair in "vos 499.55e-6" "vos_sigma 1.42409e-3" "mismatch 0" "idd 81.037e-6"; do
    read -r name want <<<"$pair"
    got=$(parameter "$name" <"$scratch/hand.va")
    [ "$got" = "$want" ] || { echo "FAIL: $name = '$got', not $want" >&2; exit 1; }
done
echo "ok    offset, sigma and supply current taken from their runs"

# the header names every run and the commit of the layout, and says when
# its sources held changes
for text in 'ota_loop ota_op ota_slew ota_range --corner tt' '--samples 0' '--samples 30' \
        'layout of commit abc1234'; do
    grep -qF -- "$text" "$scratch/hand.va" || { echo "FAIL: the model's header does not name '$text'" >&2; exit 1; }
done
if grep -q 'uncommitted' "$scratch/hand.va"; then
    echo "FAIL: the model's header names changes of a clean layout" >&2
    exit 1
fi
echo ' M crates/multa/src/blocks.rs' >>"$scratch/runs/commit.txt"
generate | grep -qF 'commit abc1234, with uncommitted changes to its sources' || \
    { echo "FAIL: the model's header hides the changes of the layout" >&2; exit 1; }
echo "ok    the header names its runs and the state of the layout"

hand_runs 3e7 -2e8
sed -i 's/, phase_2ugf_deg=[^,]*//' "$scratch/runs/ota.txt"
expect_failure "a run without the phase at twice the ugf" "holds no phase_2ugf_deg from ota_loop" generate

hand_runs 3e7 -2e8
sed -i 's/^ota_slew tt: .*/ota_slew tt: sr_rise_vus=10.785, sr_fall_vus=nine/' "$scratch/runs/ota.txt"
expect_failure "a garbled figure" "gave no figures" generate

hand_runs 3e7 -2e8
sed -i 's/^ota_range tt: /ota_range ss_hot_low: /' "$scratch/runs/ota.txt"
expect_failure "a run at another corner" "is at ss_hot_low, not tt" generate

hand_runs 3e7 -2e8
sed -i '/^ota_op tt/a stray line' "$scratch/runs/ota.txt"
expect_failure "an unread line" "unread line 'stray line'" generate

hand_runs 3e7 -2e8
sed -i 's/^Not a sign-off. Extracted netlists; /Not a sign-off. Schematic of multa_ota; /' "$scratch/runs/offset.txt"
expect_failure "an offset run on the schematic" "closes with 'Not a sign-off. Schematic of multa_ota" generate

hand_runs 3e7 -2e8
rm "$scratch/runs/spec/values.csv"
expect_failure "a mismatch run without its values" "cannot read $scratch/runs/spec/values.csv" generate

hand_runs 3e7 -2e8
sed -i '/^offset_sigma/d' "$scratch/runs/spec/values.csv"
expect_failure "a mismatch run without a sigma" "holds 0 offset_sigma rows at tt, not one" generate

hand_runs 3e7 -2e8
sed -i 's/out_max_v=3.2939/out_max_v=3.0/' "$scratch/runs/ota.txt"
expect_failure "a full-drive level inside the range" "are out of order" generate

hand_runs 3e7 -2e8
rm "$scratch/runs/offset.txt"
expect_failure "a missing record" "cannot read $scratch/runs/offset.txt" generate

# ----------------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------------

# the runs of the compiled MODEL in the benches, as a record that begins with its command
run_model() {
    local command=(python3 scripts/va_bench.py "$1" "${benches[@]}" --out "$scratch/model_$2")
    echo "\$ ${command[*]}"
    "${command[@]}"
}

expect_failure "a missing compiled model" "no compiled model $scratch/absent.osdi" run_model "$scratch/absent.osdi" absent

printf 'not a model\n' >"$scratch/garbage.osdi"
expect_failure "a compiled model that does not load" "ngspice failed on benches/ota_loop.sp" \
    run_model "$scratch/garbage.osdi" garbage

grep -v '^print ' benches/ota_op.sp >"$scratch/ota_op.sp"
expect_failure "a bench without print lines" "has no print line" \
    python3 scripts/va_bench.py "$osdi" "$scratch/ota_op.sp" --out "$scratch/model_silent"

copy benches/ota_op.sp 's/^print idd_ua$/print idd_ua\necho "idd_ua = 81"/' "$scratch/ota_op.sp"
expect_failure "a figure printed twice" "printed idd_ua 2 times" \
    python3 scripts/va_bench.py "$osdi" "$scratch/ota_op.sp" --out "$scratch/model_twice"

# its print line kept, but never run
copy benches/ota_op.sp 's/^print idd_ua$/echo "idd_ua = nan"\nif 0\n  print idd_ua\nend/' "$scratch/ota_op.sp"
expect_failure "a figure that is no number" "unreadable line 'idd_ua = nan'" \
    python3 scripts/va_bench.py "$osdi" "$scratch/ota_op.sp" --out "$scratch/model_nan"

copy benches/ota_op.sp 's/^\(xota .*\)multa_ota$/\1multa_absent/' "$scratch/ota_op.sp"
expect_failure "a deck that ngspice refuses" "ngspice failed on $scratch/ota_op.sp" \
    python3 scripts/va_bench.py "$osdi" "$scratch/ota_op.sp" --out "$scratch/model_refused"

run_model "$osdi" committed >"$scratch/committed.txt" || { echo "FAIL: the committed model did not run" >&2; exit 1; }
echo "ok    the committed model runs every bench"

# a buffer that loads the model from its own .control block, with no .spiceinit
cat >"$scratch/pre_osdi.sp" <<EOF
multa_ota model loaded by pre_osdi
.control
pre_osdi $PWD/$osdi
.endc
.model ota_tt multa_ota
nota   mid  out  out  bias  vdd  0  ota_tt
vdd    vdd  0    3.3
vmid   mid  0    1.65
ibias  vdd  bias 10u
.control
op
print v(out) - v(mid)
.endc
.end
EOF
(cd "$scratch" && SPICE_USERINIT_DIR="$scratch/absent" ngspice -b pre_osdi.sp) >"$scratch/pre_osdi.log" 2>&1 || true
offset=$(sed -n 's/^v(out) - v(mid) = \([-+0-9.e]*\)$/\1/p' "$scratch/pre_osdi.log")
vos=$(parameter vos <"$model")
if [ -z "$offset" ] || ! awk -v offset="$offset" -v vos="$vos" 'BEGIN { exit !((offset - vos) ^ 2 < 1e-14) }'; then
    echo "FAIL: the model loaded by pre_osdi gave the buffer an offset of '$offset' V, not $vos V" >&2
    cat "$scratch/pre_osdi.log" >&2
    exit 1
fi
echo "ok    pre_osdi in a .control block loads the model, offset $offset V"

# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

compare() {
    python3 scripts/va_compare.py "$scratch/model.txt" "$scratch/extracted.txt"
}

# both sides from the same figures, the extracted one as signoff closes it
same_records() {
    cp "$1" "$scratch/model.txt"
    sed "s|^Verilog-A model .*|$extracted_closing|" "$1" >"$scratch/extracted.txt"
}

# the model's figure NAME set to VALUE
set_figure() {
    sed -i "s/\([ ,]$1=\)[^,]*/\1$2/" "$scratch/model.txt"
}

hand_records() {
    {
        echo '$ python3 scripts/va_bench.py build/va/multa_ota.osdi benches/ota_loop.sp --out model'
        echo 'ota_loop tt: dc_gain_db=85.59, ugf_mhz=12.209, pm_deg=68.352, phase_2ugf_deg=-129.68'
        echo 'ota_op tt: idd_ua=81.037, vos_mv=0.49821, vbias_v=0.63642, out_max_v=3.2939, out_min_v=1.1046e-08'
        echo 'ota_slew tt: sr_rise_vus=10.785, sr_fall_vus=9.63'
        echo 'ota_range tt: out_low_v=0.23204, out_high_v=3.0595'
        echo 'Verilog-A model build/va/multa_ota.osdi; runs in model'
    } >"$scratch/hand.txt"
    same_records "$scratch/hand.txt"
}

hand_records
expect_success "equal figures" compare

# each figure 2 % of its tolerance inside and past it, on both sides
while read -r name value tolerance relative; do
    for side in -1 1; do
        for share in 0.98 1.02; do
            moved=$(awk -v value="$value" -v tolerance="$tolerance" -v relative="$relative" -v side=$side \
                -v share=$share 'BEGIN { step = share * tolerance; if (relative) step *= value;
                                         printf "%.10g", value + side * step }')
            hand_records
            set_figure "$name" "$moved"
            if [ "$share" = 0.98 ]; then
                expect_success "$name at $moved, inside" compare
            else
                expect_failure "$name at $moved, past" "va_compare: $name differs by" compare
                if [ "$(grep -c 'differs by' "$scratch/log")" -ne 1 ]; then
                    echo "FAIL: $name at $moved moved another figure" >&2
                    exit 1
                fi
            fi
        done
    done
done <<'FIGURES'
dc_gain_db   85.59     1      0
ugf_mhz      12.209    0.10   1
pm_deg       68.352    5      0
sr_rise_vus  10.785    0.05   1
sr_fall_vus  9.63      0.05   1
out_low_v    0.23204   0.015  0
out_high_v   3.0595    0.015  0
idd_ua       81.037    0.03   1
vos_mv       0.49821   0.1    0
FIGURES

hand_records
sed -i 's/, vos_mv=[^,]*//' "$scratch/model.txt"
expect_failure "a model run without the offset" "holds no vos_mv from ota_op" compare

hand_records
sed -i '/^ota_slew/d' "$scratch/extracted.txt"
expect_failure "an extracted run without the slew bench" "holds no run of ota_slew" compare

hand_records
sed -i 's/pm_deg=68.352/pm_deg=68.3.52/' "$scratch/extracted.txt"
expect_failure "a garbled figure" "gave no figures" compare

hand_records
sed -i '/^ota_loop/i ota_loop: the loop gain does not fall through 0 dB' "$scratch/model.txt"
expect_failure "an unread line" "unread line 'ota_loop: the loop gain" compare

hand_records
sed -i 's/^Not a sign-off. Extracted netlists; /Not a sign-off. Schematic of multa_ota; /' "$scratch/extracted.txt"
expect_failure "a comparison with the schematic" "closes with 'Not a sign-off. Schematic of multa_ota" compare

hand_records
rm "$scratch/model.txt"
expect_failure "a missing model run" "cannot read $scratch/model.txt" compare

# ----------------------------------------------------------------------------
# Model copies
# ----------------------------------------------------------------------------

# copies of the committed model with idd moved by SHARE of the 3 % tolerance,
# against the committed model's own figures
moved_model() {
    local share=$1 idd moved
    idd=$(parameter idd <"$model")
    moved=$(awk -v idd="$idd" -v share="$share" 'BEGIN { printf "%.8g", idd * (1 + share * 0.03) }')
    copy "$model" "s/^\(    parameter real idd *= *\)[^ ;]*/\1$moved/" "$scratch/moved.va"
    openvaf --deny warnings "$scratch/moved.va" -o "$scratch/moved.osdi" >"$scratch/openvaf.log" 2>&1 || \
        { cat "$scratch/openvaf.log" >&2; echo "FAIL: the model copy with idd at $moved did not compile" >&2; exit 1; }
    run_model "$scratch/moved.osdi" "moved_$share" >"$scratch/moved.txt"
    same_records "$scratch/committed.txt"
    cp "$scratch/moved.txt" "$scratch/model.txt"
}

moved_model 1.02
expect_failure "a model copy with idd 3.06 % high" "va_compare: idd_ua differs by +3.06 %, over 3 %" compare
if [ "$(grep -c 'differs by' "$scratch/log")" -ne 1 ]; then
    echo "FAIL: the model copy with idd moved missed another figure" >&2
    exit 1
fi

moved_model 0.98
expect_success "a model copy with idd 2.94 % high" compare

echo "va model: all checks pass"
