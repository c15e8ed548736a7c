#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# test_tables.sh    device tables against direct ngspice operating points
# ----------------------------------------------------------------------------
set -eu

cd "$(dirname "$0")/.."
tables=build/tables
deck=benches/tables/hv_op.sp
limits=signoff/afe.limits.toml
pdk_root=${PDK_ROOT:-/opt/pdk}
kit_spiceinit=$pdk_root/ihp-sg13g2/libs.tech/ngspice/.spiceinit
python=${PYTHON:-python3}
cargo=${CARGO:-cargo}
jobs=2
survey=0
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT

usage() {
    echo "usage: $0 [--survey] [--jobs N] [--tables DIR]" >&2
    exit 2
}

while [ $# -gt 0 ]; do
    case $1 in
        --survey) survey=1; shift ;;
        --jobs)   [ $# -ge 2 ] || usage; jobs=$2; shift 2 ;;
        --tables) [ $# -ge 2 ] || usage; tables=$2; shift 2 ;;
        *)        usage ;;
    esac
done

if ! command -v ngspice >/dev/null; then
    echo "FAIL: ngspice is not on PATH" >&2
    exit 1
fi
for file in "$deck" "$limits" "$kit_spiceinit"; do
    [ -f "$file" ] || { echo "FAIL: $file is missing" >&2; exit 1; }
done
if [ ! -d "$tables" ]; then
    echo "FAIL: $tables is missing, run make tables" >&2
    exit 1
fi

corners=$("$python" benches/tables/corners.py "$limits")

# ----------------------------------------------------------------------------
# Points
# ----------------------------------------------------------------------------

check() {
    "$cargo" run --locked --quiet -p multa --bin table_check -- "$@"
}

# name corner kind length_nm vgs vds vsb, PMOS voltages as magnitudes. The
# three points of make test lie between grid points on every axis, where
# interpolation is least exact.
if [ "$survey" = 0 ]; then
    points="pair tt nmos 2000 0.8775 1.65 0.775
m3 ss_hot_low pmos 1000 0.675 0.3125 0
load ff_hot_high pmos 2000 0.785 0.925 0"
else
    # Each unit's design current at 0.75, 1 and 1.45 times, the span of the
    # reference current over the corners, placed at its VGS by the tables'
    # own search.
    current() { awk -v unit="$1" -v scale="$2" 'BEGIN { printf "%.6e", unit * scale }'; }
    echo "name corner kind length_nm id vds vsb" >"$scratch/requests.txt"
    echo "$corners" | while read -r corner _; do
        for scale in 0.75 1 1.45; do
            for vds in 1.45 1.65; do
                for vsb in 0.625 0.775 1.05; do
                    echo "pair $corner nmos 2000 $(current 2.5e-6 $scale) $vds $vsb"
                done
            done
            for vds in 0.3125 0.5125 0.825 1.25 1.65; do
                echo "tail $corner nmos 1000 $(current 2e-6 $scale) $vds 0"
                echo "m3 $corner pmos 1000 $(current 2.2222e-6 $scale) $vds 0"
            done
            for vds in 0.8625 0.925; do echo "load $corner pmos 2000 $(current 5e-6 $scale) $vds 0"; done
            for vds in 0.5125 0.6375; do
                echo "core $corner nmos 1000 $(current 1e-6 $scale) $vds 0"
                for vsb in 0.0375 0.0625; do echo "core $corner nmos 1000 $(current 0.25e-6 $scale) $vds $vsb"; done
            done
        done
    done >>"$scratch/requests.txt"
    placed=$(check --place "$tables" "$scratch/requests.txt") || {
        echo "FAIL: the survey points could not be placed" >&2
        exit 1
    }

    # the ranges of strong inversion around 1.0 V to 1.3 V
    points=$(echo "$placed"; echo "$corners" | while read -r corner _; do
        for vgs in 1.0125 1.1375 1.2875; do
            for vds in 1.45 1.55; do echo "pair_strong $corner nmos 2000 $vgs $vds 0.775"; done
            for vds in 0.3125 0.825 1.65; do
                echo "tail_strong $corner nmos 1000 $vgs $vds 0"
                echo "m3_strong $corner pmos 1000 $vgs $vds 0"
            done
            echo "load_strong $corner pmos 2000 $vgs 0.925 0"
        done
    done)
fi

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

# One .op run of hv_op.sp per point in its own folder, leaving its row of
# figures in row.txt.
run_point() {
    local name=$1 corner=$2 kind=$3 length=$4 vgs=$5 vds=$6 vsb=$7
    local run=$scratch/runs/${name}_${corner}_${kind}_${length}_${vgs}_${vds}_${vsb}
    local setting process temp
    setting=$(echo "$corners" | awk -v corner="$corner" '$1 == corner { print $2, $3 }')
    if [ -z "$setting" ]; then
        echo "FAIL: $name: corner $corner is not in $limits" >&2
        return 1
    fi
    read -r process temp <<<"$setting"
    mkdir -p "$run"
    cp "$kit_spiceinit" "$run/.spiceinit"
    {
        head -n 1 "$deck"
        echo ".lib cornerMOShv.lib mos_$process"
        echo ".temp $temp"
        echo ".param vgs = $vgs vds = $vds vsb = $vsb length = $((length))n"
        tail -n +2 "$deck"
    } >"$run/hv_op.sp"

    # Set PDK for the kit's .spiceinit, because this machine's default is sky130A.
    if ! (cd "$run" && PDK_ROOT=$pdk_root PDK=ihp-sg13g2 SPICE_USERINIT_DIR=$PWD ngspice -b hv_op.sp) \
        >"$run/ngspice.log" 2>&1; then
        echo "FAIL: $name at $corner: ngspice failed: $(grep -m 1 -iE 'error|fatal' "$run/ngspice.log" ||
            tail -n 1 "$run/ngspice.log")" >&2
        return 1
    fi
    awk -v kind="$kind" -v prefix="$name $corner $kind $length $vgs $vds $vsb" '
        $2 == "=" { value[$1] = $3 }
        END {
            line = prefix
            split("id gm gds gmb cgg cgd cdb", figures, " ")
            for (index_ = 1; index_ <= 7; index_++) {
                key = kind "_" figures[index_]
                if (!(key in value)) { print "no " key " in the ngspice output" > "/dev/stderr"; exit 1 }
                line = line " " value[key]
            }
            print line
        }' "$run/ngspice.log" >"$run/row.txt" || {
        echo "FAIL: $name at $corner: $(cat "$run/row.txt")" >&2
        return 1
    }
}

export -f run_point
export scratch deck corners limits pdk_root kit_spiceinit

start=$(date +%s)
if ! echo "$points" | xargs -P "$jobs" -L 1 bash -c 'run_point "$@"' run_point; then
    echo "FAIL: some operating points were not run" >&2
    exit 1
fi
echo "name corner kind length_nm vgs vds vsb id gm gds gmb cgg cgd cdb" >"$scratch/points.txt"
echo "$points" | while read -r name corner kind length vgs vds vsb; do
    cat "$scratch/runs/${name}_${corner}_${kind}_${length}_${vgs}_${vds}_${vsb}/row.txt"
done >>"$scratch/points.txt"
echo "ran $(echo "$points" | wc -l) operating points in $(($(date +%s) - start)) s"

# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

failures=0
if ! check "$tables" "$scratch/points.txt"; then
    failures=$((failures + 1))
fi

# A table that is missing must fail the check, so do it once with the corner
# of the second point taken away.
if [ "$survey" = 0 ]; then
    mkdir "$scratch/partial"
    for folder in "$tables"/*/; do
        corner=$(basename "$folder")
        if [ "$corner" != ss_hot_low ] && [ "$corner" != runs ]; then
            ln -s "$(cd "$folder" && pwd)" "$scratch/partial/$corner"
        fi
    done
    if check "$scratch/partial" "$scratch/points.txt" >"$scratch/partial.log" 2>&1; then
        echo "FAIL: table_check passed without the tables of ss_hot_low" >&2
        failures=$((failures + 1))
    elif ! grep -q "no device table of sg13_hv_pmos at L = 1000 nm for corner ss_hot_low" "$scratch/partial.log"; then
        echo "FAIL: table_check failed without naming the missing table: $(cat "$scratch/partial.log")" >&2
        failures=$((failures + 1))
    else
        echo "ok    a missing table of ss_hot_low fails the check"
    fi
fi

if [ "$failures" -ne 0 ]; then
    echo "FAIL: $failures of the table checks" >&2
    exit 1
fi
