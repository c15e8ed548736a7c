#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# test_symbol.sh    block symbols through xschem into ngspice
# ----------------------------------------------------------------------------
set -eu

cd "$(dirname "$0")/.."
root=$PWD
pdk_root=${PDK_ROOT:-/opt/pdk}
kit_spiceinit=$pdk_root/ihp-sg13g2/libs.tech/ngspice/.spiceinit
rcfile=$root/tests/cases/symbol/xschemrc
xschem=${XSCHEM:-xschem}
symbols=build/symbols
spice=build/spice
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT
failures=0
remove_symbol=

# operating point of the buffer at tt, 27 C
supply=3.3
mid=1.65
offset_limit_mv=10

fail() {
    echo "FAIL: $*" >&2
    failures=$((failures + 1))
}

command -v "$xschem" >/dev/null || { echo "FAIL: xschem is not on PATH" >&2; exit 1; }
command -v ngspice >/dev/null || { echo "FAIL: ngspice is not on PATH" >&2; exit 1; }
for file in "$rcfile" "$kit_spiceinit" $spice/multa_ota.spice $spice/multa_bias.spice $spice/multa_afe.spice; do
    [ -f "$file" ] || { echo "FAIL: $file is missing, run make" >&2; exit 1; }
done

# ----------------------------------------------------------------------------
# Testbench
# ----------------------------------------------------------------------------

# The net of each pin in the buffer: OUT fed back to INN, and every bias
# output on a mid-rail source of its own, so that the X line names each pin.
net_of() {
    case $1 in
        INP) echo inp ;;
        INN | OUT) echo out ;;
        IBIAS | IBP1 | IBP2 | IBN1 | IBN2) echo "${1,,}" ;;
        VDD) echo vdd ;;
        VSS) echo 0 ;;
        *) return 1 ;;
    esac
}

# Bounds of the supply current in uA, 30% either side of this bench's own
# figures at tt, 91.0 uA for multa_ota with the 10 uA into IBIAS and
# 141.9 uA for multa_afe with its bias outputs.
supply_range() {
    case $1 in
        multa_ota) echo "64 118" ;;
        multa_afe) echo "99 184" ;;
    esac
}

# Name, centre x and centre y of each pin box of a symbol, in its order.
symbol_pins() {
    awk '
        $1 == "B" && $2 == 5 {
            if (!match($0, /\{name=[^ }]+/)) {
                print "pin box without a name: " $0 > "/dev/stderr"
                failed = 1
                exit 1
            }
            print substr($0, RSTART + 6, RLENGTH - 6), ($3 + $5) / 2, ($4 + $6) / 2
            found = 1
        }
        END {
            if (failed) exit 1
            if (!found) { print "no pin box" > "/dev/stderr"; exit 1 }
        }' "$1"
}

# The code block of the testbench: models, the cell's netlists and the
# operating point. xschem writes it into the netlist as it stands.
commands() {
    local cell=$1
    printf '%s\n' \
        ".lib cornerMOShv.lib mos_tt" \
        ".lib cornerRES.lib res_typ" \
        ".lib cornerCAP.lib cap_typ" \
        ".include $root/$spice/multa_ota.spice"
    [ "$cell" = multa_afe ] && printf '%s\n' \
        ".include $root/$spice/multa_bias.spice" \
        ".include $root/$spice/multa_afe.spice"
    printf '%s\n' \
        ".temp 27" \
        ".control" \
        "set num_threads=1" \
        "op" \
        "let out_mv = 1000 * v(out)" \
        "let supply_ua = -1e6 * i(vsupply)" \
        "print out_mv supply_ua" \
        ".endc"
}

# One instance line of xschem's schematic format.
place() {
    local symbol=$1 x=$2 y=$3 flip=$4 attributes=$5
    echo "C {$symbol} $x $y 0 $flip {$attributes}"
}

# A source or capacitor of two pins, p above m, each with its label.
two_pin() {
    local symbol=$1 x=$2 name=$3 value=$4 plus=$5 minus=$6
    place "$symbol" "$x" 0 0 "name=$name value=$value"
    place lab_pin.sym "$x" -30 0 "name=l_${name}_p lab=$plus"
    place lab_pin.sym "$x" 30 0 "name=l_${name}_m lab=$minus"
}

# Writes the schematic of the buffer with SYMBOL as xdut, a label on each pin
# of the symbol at its place, the sources and the 2 pF load.
testbench() {
    local cell=$1 symbol=$2 schematic=$3 name x y net
    local pins
    pins=$(symbol_pins "$symbol") || return 1
    {
        printf '%s\n' "v {xschem version=3.4.7 file_version=1.2}" "G {}" "K {}" "V {}" "S {}" "E {}"
        place "$symbol" 0 0 0 "name=xdut"
        while read -r name x y; do
            net=$(net_of "$name") || { echo "pin $name of $symbol has no net in the testbench" >&2; return 1; }
            place lab_pin.sym "$x" "$y" "$([ "${x%%.*}" -gt 0 ] && echo 1 || echo 0)" "name=l_$name lab=$net"
        done <<<"$pins"
        two_pin vsource.sym 400 vsupply "$supply" vdd 0
        two_pin vsource.sym 480 vinp "$mid" inp 0
        two_pin capa.sym 560 cload 2p out 0
        if [ "$cell" = multa_ota ]; then
            two_pin isource.sym 640 ibias 10u vdd ibias
        else
            local index=0 bias
            for bias in ibp1 ibp2 ibn1 ibn2; do
                two_pin vsource.sym $((640 + 80 * index)) "v$bias" "$mid" "$bias" 0
                index=$((index + 1))
            done
        fi
        place code_shown.sym 0 200 0 "name=commands only_toplevel=false value=\"$(commands "$cell")\""
    } >"$schematic"
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

# Places SYMBOL of CELL in a testbench in FOLDER, netlists it with xschem
# and runs the netlist in ngspice. Every finding is added to the file
# FOLDER/findings, one a line, and the run goes on as far as it can.
run_case() {
    local cell=$1 symbol=$2 folder=$3 findings=$3/findings
    mkdir -p "$folder/home"
    : >"$findings"
    if ! testbench "$cell" "$symbol" "$folder/tb.sch" 2>"$folder/testbench.log"; then
        echo "the testbench was not written: $(head -n 1 "$folder/testbench.log")" >>"$findings"
        return 0
    fi
    [ -z "$remove_symbol" ] || rm -f "$symbol"

    # xschem writes its own settings under HOME, so it gets one of its own
    local status=0
    (cd "$folder" && HOME=$folder/home "$xschem" -n -s -q -x -r --rcfile "$rcfile" -o "$folder" -N tb.spice tb.sch) \
        >"$folder/xschem.log" 2>&1 </dev/null || status=$?
    if [ ! -s "$folder/tb.spice" ]; then
        echo "xschem wrote no netlist (exit $status): $(tail -n 1 "$folder/xschem.log")" >>"$findings"
        return 0
    fi
    [ "$status" -eq 0 ] || echo "xschem exited $status: $(tail -n 1 "$folder/xschem.log")" >>"$findings"
    if grep -qE '^Error|Symbol not found' "$folder/xschem.log"; then
        echo "xschem: $(grep -m 1 -E '^Error|Symbol not found' "$folder/xschem.log")" >>"$findings"
    fi

    # the X line against the .subckt line of the SPICE view, pin for pin
    local ports expected got port net
    ports=$(awk -v cell="$cell" 'tolower($1) == ".subckt" && $2 == cell { $1 = $2 = ""; print; exit }' "$spice/$cell.spice")
    expected=xdut
    for port in $ports; do
        net=$(net_of "$port") || { echo "port $port of $cell has no net in the testbench" >>"$findings"; net=?; }
        expected="$expected $net"
    done
    expected="$expected $cell"
    got=$(awk '$1 == "xdut"' "$folder/tb.spice" | tr -s ' ')
    if [ -z "$ports" ]; then
        echo "no .subckt line of $cell in $spice/$cell.spice" >>"$findings"
    elif [ -z "$got" ]; then
        echo "no X line of xdut in the netlist" >>"$findings"
    elif [ "$got" != "$expected" ]; then
        echo "pin order: the X line reads '$got', the .subckt line of $cell asks for '$expected'" >>"$findings"
    fi

    # the operating point in ngspice, one thread, with the kit's OSDI models
    cp "$kit_spiceinit" "$folder/.spiceinit"
    if ! (cd "$folder" && PDK_ROOT=$pdk_root PDK=ihp-sg13g2 SPICE_USERINIT_DIR=$folder ngspice -b tb.spice) \
        >"$folder/ngspice.log" 2>&1; then
        echo "ngspice failed: $(grep -m 1 -iE 'error|fatal' "$folder/ngspice.log" || tail -n 1 "$folder/ngspice.log")" \
            >>"$findings"
        return 0
    fi
    judge "$cell" "$folder/ngspice.log" "$folder/figures" >>"$findings"
}

# Findings of the ngspice log of CELL's buffer, one a line, with the figures
# written to FIGURES.
judge() {
    local cell=$1 log=$2 figures=$3 low high
    read -r low high <<<"$(supply_range "$cell")"
    awk -v mid="$mid" -v limit="$offset_limit_mv" -v low="$low" -v high="$high" -v figures="$figures" '
        $2 == "=" && ($1 == "out_mv" || $1 == "supply_ua") { value[$1] = $3 }
        END {
            split("out_mv supply_ua", keys, " ")
            for (index_ = 1; index_ <= 2; index_++) {
                key = keys[index_]
                if (!(key in value) || value[key] !~ /^[-+]?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$/) {
                    print "ngspice printed no number for " key
                    exit
                }
            }
            offset = value["out_mv"] - 1000 * mid
            supply = value["supply_ua"] + 0
            if (offset > limit || offset < -limit)
                printf "OUT is %.2f mV from mid-rail, beyond %g mV\n", offset, limit
            if (supply < low || supply > high)
                printf "supply current %.2f uA lies outside %g to %g uA\n", supply, low, high
            printf "OUT %.2f mV from mid-rail, supply %.2f uA\n", offset, supply > figures
        }' "$log"
}

expect_pass() {
    local name=$1 cell=$2 symbol=$3 folder=$scratch/$4
    run_case "$cell" "$symbol" "$folder"
    if [ -s "$folder/findings" ]; then
        fail "$name: $(paste -sd ';' "$folder/findings")"
    else
        echo "ok    $name: $(cat "$folder/figures")"
    fi
}

# The case must give a finding that contains REASON.
expect_failure() {
    local name=$1 reason=$2 cell=$3 symbol=$4 folder=$scratch/$5
    run_case "$cell" "$symbol" "$folder"
    if [ ! -s "$folder/findings" ]; then
        fail "$name passed: $(cat "$folder/figures")"
    elif ! grep -qF -- "$reason" "$folder/findings"; then
        fail "$name failed for another reason: $(paste -sd ';' "$folder/findings")"
    else
        echo "ok    $name fails: $(paste -sd ';' "$folder/findings")"
    fi
}

# a copy of the symbol of multa_afe under its own name, edited by the sed
# expression EDIT, which must change it
copy_symbol() {
    local folder=$scratch/$1 edit=$2
    mkdir -p "$folder"
    sed "$edit" $symbols/multa_afe.sym >"$folder/multa_afe.sym"
    cmp -s $symbols/multa_afe.sym "$folder/multa_afe.sym" && { echo "FAIL: '$edit' left the symbol unchanged" >&2; exit 1; }
    echo "$folder/multa_afe.sym"
}

# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

start=$(date +%s)
for cell in multa_afe multa_ota; do
    expect_pass "$cell as a unity-gain buffer" "$cell" "$root/$symbols/$cell.sym" "$cell"
done

# INP and INN exchanged: the loop turns positive and OUT goes to a rail
swapped=$(copy_symbol inputs_copy 's/{name=INP /{name=SWAP /; s/{name=INN /{name=INP /; s/{name=SWAP /{name=INN /')
expect_failure "INP and INN swapped in a copy" "pin order" multa_afe "$swapped" inputs_run

# IBN1 and IBN2 exchanged: both sit at mid-rail, so only the X line shows it
swapped=$(copy_symbol outputs_copy 's/sim_pinnumber=6}/sim_pinnumber=SWAP}/; s/sim_pinnumber=7}/sim_pinnumber=6}/;
    s/sim_pinnumber=SWAP}/sim_pinnumber=7}/')
expect_failure "IBN1 and IBN2 swapped in a copy" "pin order" multa_afe "$swapped" outputs_run

expect_failure "missing symbol file" "the testbench was not written" multa_afe "$scratch/absent/multa_afe.sym" absent

garbled=$(copy_symbol garbled_copy 's/{name=IBP2 dir=out /{dir=out /')
expect_failure "pin box without a name" "pin box without a name" multa_afe "$garbled" garbled_run

missing=$(copy_symbol removed_copy 's/^\* generated by/* a copy of the symbol generated by/')
remove_symbol=1 expect_failure "symbol file removed after placing" "no X line of xdut" multa_afe "$missing" \
    removed_run

xschem=/nonexistent/xschem expect_failure "xschem that does not start" "xschem wrote no netlist" multa_afe \
    "$root/$symbols/multa_afe.sym" no_xschem

# ----------------------------------------------------------------------------
# Limits and garbled logs
# ----------------------------------------------------------------------------

# The figures of a log of two lines against the limits of CELL.
expect_judged() {
    local name=$1 reason=$2 cell=$3 out_mv=$4 supply_ua=$5 findings
    printf 'out_mv = %s\nsupply_ua = %s\n' "$out_mv" "$supply_ua" >"$scratch/limit.log"
    findings=$(judge "$cell" "$scratch/limit.log" "$scratch/limit.figures")
    if [ -z "$reason" ] && [ -n "$findings" ]; then
        fail "$name: $findings"
    elif [ -n "$reason" ] && [[ $findings != *"$reason"* ]]; then
        fail "$name: '${findings:-no finding}' does not say '$reason'"
    else
        echo "ok    $name${findings:+ fails: $findings}"
    fi
}

expect_judged "OUT 9.99 mV above mid-rail" "" multa_afe 1659.99 141.9
expect_judged "OUT 9.99 mV below mid-rail" "" multa_afe 1640.01 141.9
expect_judged "OUT 10.01 mV above mid-rail" "beyond 10 mV" multa_afe 1660.01 141.9
expect_judged "OUT 10.01 mV below mid-rail" "beyond 10 mV" multa_afe 1639.99 141.9
expect_judged "supply of multa_afe at its lower bound" "" multa_afe 1650 99
expect_judged "supply of multa_afe at its upper bound" "" multa_afe 1650 184
expect_judged "supply of multa_afe just under its bounds" "outside 99 to 184 uA" multa_afe 1650 98.99
expect_judged "supply of multa_afe just over its bounds" "outside 99 to 184 uA" multa_afe 1650 184.01
expect_judged "supply of multa_ota just under its bounds" "outside 64 to 118 uA" multa_ota 1650 63.99
expect_judged "supply of multa_ota just over its bounds" "outside 64 to 118 uA" multa_ota 1650 118.01
expect_judged "garbled OUT figure" "no number for out_mv" multa_afe 1.65.0 141.9
expect_judged "missing supply figure" "no number for supply_ua" multa_afe 1650 ""

echo "symbol: cases ran in $(($(date +%s) - start)) s"
if [ "$failures" -ne 0 ]; then
    echo "FAIL: $failures of the symbol cases" >&2
    exit 1
fi
echo "symbol: all cases pass"
