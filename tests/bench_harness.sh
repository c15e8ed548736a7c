#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# bench_harness.sh    runs and checks shared by the bench tests
# ----------------------------------------------------------------------------

cd "$(dirname "${BASH_SOURCE[0]}")/.."
[ -f tests/tolerance.sh ] || { echo "FAIL: tests/tolerance.sh is missing" >&2; exit 1; }
source tests/tolerance.sh
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT
failures=0

# print lines of a bench, set again where a bench indents them
print_line='^print '

for tool in ngspice stdbuf; do
    if ! command -v "$tool" >/dev/null; then
        echo "FAIL: $tool is not on PATH" >&2
        exit 1
    fi
done
printf 'set num_threads=1\nset numdgt=10\n' >"$scratch/.spiceinit"

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

fail() {
    echo "FAIL: $*" >&2
    failures=$((failures + 1))
}

# The value of the one line 'NAME = number' in LOG, or the reason there is none.
figure() {
    local name=$1 log=$2 lines
    lines=$(grep -E "^[[:space:]]*$name[[:space:]]*=" "$log" || true)
    if [ -z "$lines" ]; then
        echo "no line '$name = number'"
        return 1
    fi
    if [ "$(printf '%s\n' "$lines" | wc -l)" -ne 1 ]; then
        echo "$name printed more than once"
        return 1
    fi
    if ! [[ $lines =~ ^$name\ =\ ([-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?)[[:space:]]*$ ]]; then
        echo "unreadable line '$lines'"
        return 1
    fi
    echo "${BASH_REMATCH[1]}"
}

# Run the deck RUN.sp in ngspice into RUN.log, and print the reason if the
# log is no good. Its output is line-buffered, as signoff runs it, so an echo
# stays ahead of the error that follows it.
run_deck() {
    local run=$1
    if ! (cd "$scratch" && SPICE_USERINIT_DIR=$scratch stdbuf -oL ngspice -b "$run.sp") >"$run.log" 2>&1; then
        echo "ngspice failed: $(grep -m 1 -iE 'error' "$run.log" || tail -n 1 "$run.log")"
        return 1
    fi
    if grep -qE '^(Error|ERROR|Fatal|FATAL)\b|simulation\(s\) aborted|Timestep too small|^Warning from checkvalid|^Warning : IC on non-existent node' "$run.log"; then
        echo "ngspice reported: $(grep -m 1 -E '^(Error|ERROR|Fatal|FATAL)\b|aborted|Timestep|^Warning' "$run.log")"
        return 1
    fi
}

# The path of the run of BENCH on REFERENCE, without its suffix
run_of() {
    echo "$scratch/$(basename "$1" .sp)_$(basename "$2" .spice)"
}

# Run BENCH on REFERENCE in plain ngspice at the supply VDD, 3.3 V unless
# given, and print the log's path, or the reason there is no good log. Each
# bench, reference and supply is run once, however many figures are asked.
simulate() {
    local bench=$1 reference=$2 vdd=${3:-3.3} run
    run=$(run_of "$bench" "$reference")
    [ -z "${3:-}" ] || run=${run}_vdd$vdd
    if [ ! -f "$run.verdict" ]; then
        {
            head -n 1 "$bench"
            echo ".param vdd=$vdd"
            echo ".include \"$PWD/$reference\""
            tail -n +2 "$bench"
        } >"$run.sp"

        run_deck "$run" >"$run.verdict" || true
    fi
    if [ -s "$run.verdict" ]; then
        cat "$run.verdict"
        return 1
    fi
    echo "$run.log"
}

# Run BENCH on REFERENCE, at the supply VDD if given, and print the figure
# NAME, or the reason there is none.
measure() {
    local bench=$1 reference=$2 name=$3 log
    log=$(simulate "$bench" "$reference" "${@:4}") || { echo "$log"; return 1; }
    figure "$name" "$log"
}

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

# The figure NAME that the command after the first four words prints must lie
# within TOLERANCE of WANT.
expect_value() {
    local label=$1 name=$2 want=$3 tolerance=$4 value
    shift 4
    if ! value=$("$@"); then
        fail "$label: $value"
    elif within "$value" "$want" "$tolerance"; then
        echo "ok    $label    $name = $value"
    else
        fail "$label: $name = $value, expected $want within $tolerance"
    fi
}

# BENCH on REFERENCE, at the supply VDD if given, must give NAME within
# TOLERANCE of WANT.
expect() {
    local bench=$1 reference=$2 name=$3 want=$4 tolerance=$5 vdd=${6:-} label=$2
    for file in "$bench" "$cases/$reference"; do
        [ -f "$file" ] || { fail "$file is missing"; return 0; }
    done
    [ -z "$vdd" ] || label="$reference at $vdd V"
    expect_value "$label" "$name" "$want" "$tolerance" measure "$bench" "$cases/$reference" "$name" ${vdd:+"$vdd"}
}

# Every row of the table on stdin is a case of BENCH, then the hand value and
# tolerance of each figure NAME in turn.
expect_rows() {
    local bench=$1 names=("${@:2}") rows row fields index

    # table read whole, as ngspice shares this stdin
    mapfile -t rows
    for row in "${rows[@]}"; do
        [[ $row =~ ^[[:space:]]*(#|$) ]] && continue
        read -r -a fields <<<"$row"
        if [ "${#fields[@]}" -ne $((1 + 2 * ${#names[@]})) ]; then
            fail "the row '$row' for $(basename "$bench") has ${#fields[@]} fields, not $((1 + 2 * ${#names[@]}))"
            continue
        fi
        for index in "${!names[@]}"; do
            expect "$bench" "${fields[0]}" "${names[index]}" "${fields[2 * index + 1]}" "${fields[2 * index + 2]}"
        done
    done
}

# A broken case must give no figure, for the reason that matches REASON.
expect_no_figure() {
    local bench=$1 reference=$2 name=$3 reason=$4 output
    for file in "$bench" "$reference"; do
        [ -f "$file" ] || { fail "$file is missing"; return 0; }
    done
    if output=$(measure "$bench" "$reference" "$name"); then
        fail "$reference on $(basename "$bench") gave $name = $output from broken input"
    elif ! [[ $output =~ $reason ]]; then
        fail "$reference on $(basename "$bench") failed for another reason: $output"
    else
        echo "ok    $(basename "$reference") on $(basename "$bench") fails: $output"
    fi
}

# BENCH with its print lines taken out must give no figure on REFERENCE.
expect_silent() {
    local bench=$1 reference=$2 name=$3 silent
    silent=$scratch/silent_$(basename "$bench")
    grep -vE "$print_line" "$bench" >"$silent" || true
    if cmp -s "$bench" "$silent"; then
        fail "$bench has no print line to take out"
        return 0
    fi
    expect_no_figure "$silent" "$reference" "$name" "no line"
}

# The run of BENCH on REFERENCE must end in an ngspice error, print none of
# the figures NAMES, and say first, in a line that matches REASON, why.
expect_void() {
    local bench=$1 reference=$2 reason=$3 names=("${@:4}") verdict log name said error
    for file in "$bench" "$cases/$reference"; do
        [ -f "$file" ] || { fail "$file is missing"; return 0; }
    done
    if verdict=$(simulate "$bench" "$cases/$reference"); then
        fail "$reference on $(basename "$bench") ran without an ngspice error"
        return 0
    fi
    if ! [[ $verdict =~ ^ngspice ]]; then
        fail "$reference on $(basename "$bench") failed for another reason: $verdict"
        return 0
    fi
    log=$(run_of "$bench" "$cases/$reference").log

    for name in "${names[@]}"; do
        if grep -qE "^[[:space:]]*$name[[:space:]]*=" "$log"; then
            fail "$reference on $(basename "$bench") printed $name in a void run"
            return 0
        fi
    done

    said=$(grep -n -m 1 -E "$reason" "$log" | cut -d : -f 1)
    error=$(grep -n -m 1 -E '^(Error|ERROR|Fatal|FATAL)\b' "$log" | cut -d : -f 1)
    if [ -z "$said" ]; then
        fail "$reference on $(basename "$bench") printed no line '$reason'"
    elif [ -z "$error" ] || [ "$said" -gt "$error" ]; then
        fail "$reference on $(basename "$bench") printed no error after the line '$reason'"
    else
        echo "ok    $reference    void: $(sed -n "${said}p" "$log")"
    fi
}

# The garbled TEXT must not be read as the figure NAME, for the reason that
# matches REASON.
check_unread() {
    local name=$1 text=$2 reason=$3 log=$scratch/garbled.log output
    printf '%b' "$text" >"$log"
    if output=$(figure "$name" "$log"); then
        fail "the line '$text' was read as $output"
    elif ! [[ $output =~ $reason ]]; then
        fail "the line '$text' was refused for another reason: $output"
    else
        echo "ok    '$text' refused: $output"
    fi
}

# ----------------------------------------------------------------------------
# Verdict
# ----------------------------------------------------------------------------

# Exit non-zero if any of CHECKS failed, else say that all of TITLE pass.
verdict() {
    local checks=$1 title=$2
    if [ "$failures" -ne 0 ]; then
        echo "FAIL: $failures of the $checks" >&2
        exit 1
    fi
    echo "$title: all checks pass"
}
