#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run_tables.sh    device tables of hv_table.sp at every corner
# ----------------------------------------------------------------------------
set -eu

cd "$(dirname "$0")/../.."
deck=benches/tables/hv_table.sp
limits=signoff/afe.limits.toml
pdk_root=${PDK_ROOT:-/opt/pdk}
kit_spiceinit=$pdk_root/ihp-sg13g2/libs.tech/ngspice/.spiceinit
python=${PYTHON:-python3}
jobs=2

usage() {
    echo "usage: $0 [--jobs N] OUT_DIR" >&2
    exit 2
}

out=
while [ $# -gt 0 ]; do
    case $1 in
        --jobs) [ $# -ge 2 ] || usage; jobs=$2; shift 2 ;;
        -*)     usage ;;
        *)      [ -z "$out" ] || usage; out=$1; shift ;;
    esac
done
[ -n "$out" ] || usage
case $jobs in
    '' | *[!0-9]* | 0) echo "FAIL: --jobs takes a whole number above 0, not '$jobs'" >&2; exit 2 ;;
esac

if ! command -v ngspice >/dev/null; then
    echo "FAIL: ngspice is not on PATH" >&2
    exit 1
fi
for file in "$deck" "$limits" "$kit_spiceinit"; do
    [ -f "$file" ] || { echo "FAIL: $file is missing" >&2; exit 1; }
done

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

corners=$("$python" benches/tables/corners.py "$limits")

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

# One ngspice run per corner and group of units in its own folder, the three
# groups of hv_table.sp. The blocks of each unit become
# OUT/CORNER/KIND_lLENGTH.tsv, written beside their place and then moved in.
run_group() {
    local name=$1 process=$2 temp=$3 group=$4
    local run=$out/runs/$name/group$group
    mkdir -p "$run" "$out/$name"
    cp "$kit_spiceinit" "$run/.spiceinit"
    {
        head -n 1 "$deck"
        echo ".lib cornerMOShv.lib mos_$process"
        echo ".temp $temp"
        echo ".param group = $group"
        tail -n +2 "$deck"
    } >"$run/hv_table.sp"

    # Set PDK for the kit's .spiceinit, because this machine's default is sky130A.
    if ! (cd "$run" && PDK_ROOT=$pdk_root PDK=ihp-sg13g2 SPICE_USERINIT_DIR=$PWD ngspice -b hv_table.sp) \
        >"$run/ngspice.log" 2>&1; then
        echo "FAIL: $name group $group: ngspice failed: $(grep -m 1 -iE 'error|fatal' "$run/ngspice.log" ||
            tail -n 1 "$run/ngspice.log")" >&2
        return 1
    fi
    if grep -qE '^(Error|ERROR|Fatal|FATAL)\b|[Ee]rror:|simulation\(s\) aborted|Timestep too small|no such vector' \
        "$run/ngspice.log"; then
        echo "FAIL: $name group $group: $(grep -m 1 -E '^(Error|ERROR|Fatal|FATAL)\b|[Ee]rror:|aborted|Timestep|no such vector' \
            "$run/ngspice.log")" >&2
        return 1
    fi

    local written unit table
    written=$(find "$run" -maxdepth 1 -name '*_l*.txt' | sort)
    if [ -z "$written" ]; then
        echo "FAIL: $name group $group: ngspice wrote no unit" >&2
        return 1
    fi
    for written in $written; do
        unit=$(basename "$written" .txt)
        table=$out/$name/$unit.tsv
        {
            printf '# kind %s\n# model sg13_hv_%s\n# width_nm 10000\n# length_nm %s\n' \
                "${unit%_l*}" "${unit%_l*}" "${unit#*_l}"
            printf '# corner %s\n# process %s\n# temp %s\n' "$name" "$process" "$temp"
            printf 'vgs\tvds\tvsb\tid\tgm\tgds\tgmb\tcgg\tcgd\tcdb\n'
            # sweep index and name lines dropped, zeros written unsigned
            awk '$1 == "v-sweep" { next }
                 {
                     line = sprintf("%.6g\t%.6g\t%.6g", $2, $3, $4)
                     for (column = 5; column <= 11; column++)
                         line = line sprintf("\t%.6e", $column == 0 ? 0 : $column)
                     print line
                 }' "$written"
        } >"$table.part"
        mv "$table.part" "$table"
        rm "$written"
    done
    echo "wrote the group $group tables of $name in ${SECONDS} s"
}

export -f run_group
export out deck pdk_root kit_spiceinit

start=$(date +%s%N)
mkdir -p "$out"
rm -f "$out/stamp"
echo "$corners" | while read -r name _; do rm -rf "${out:?}/$name" "${out:?}/runs/$name"; done
if ! echo "$corners" | awk '{ for (group = 1; group <= 3; group++) print $0, group }' |
    xargs -P "$jobs" -L 1 bash -c 'run_group "$@"' run_group; then
    echo "FAIL: the tables of some corners were not written" >&2
    exit 1
fi
milliseconds=$((($(date +%s%N) - start) / 1000000))

# ----------------------------------------------------------------------------
# Verdict
# ----------------------------------------------------------------------------

count=0
for name in $(echo "$corners" | cut -d ' ' -f 1); do
    for unit in nmos_l1000 nmos_l2000 pmos_l1000 pmos_l2000; do
        if [ ! -s "$out/$name/$unit.tsv" ]; then
            echo "FAIL: $out/$name/$unit.tsv was not written" >&2
            exit 1
        fi
        count=$((count + 1))
    done
done
printf 'wrote %d tables of %s in %d.%03d s on %d jobs\n' "$count" "$(du -sh --exclude=runs "$out" | cut -f 1)" \
    $((milliseconds / 1000)) $((milliseconds % 1000)) "$jobs"
touch "$out/stamp"
