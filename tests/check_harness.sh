#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# check_harness.sh    runs and input errors shared by the check tests
# ----------------------------------------------------------------------------

[ -f tests/tolerance.sh ] || { echo "FAIL: tests/tolerance.sh is missing" >&2; exit 1; }
source tests/tolerance.sh
python=${PYTHON_EXE:-/opt/eda/bin/python3}
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

# run outside set -e, leaving the exit code in status
run_check() {
    local log=$1
    shift
    if "$@" >"$log" 2>&1; then
        status=0
    else
        status=$?
    fi
}

# exit code and the whole output of CHECK on the words of ARGUMENTS, one
# expected line per argument after them
expect_output() {
    local expected_status=$1 check=$2 command=$3 log=$scratch/log arguments
    shift 3
    read -r -a arguments <<<"$command"
    run_check "$log" "$python" "$check" "${arguments[@]}"
    if [ "$status" -ne "$expected_status" ] || [ "$(cat "$log")" != "$(printf '%s\n' "$@")" ]; then
        echo "FAIL: $command gave exit $status, expected $expected_status with the output" >&2
        printf '    %s\n' "$@" >&2
        echo "got" >&2
        sed 's/^/    /' "$log" >&2
        exit 1
    fi
}

# exit 0 and the one summary line 'NAME CELL: ...' of a check on a built layout
expect_clean() {
    local name=$1 check=$2 gds=$3
    run_check "$scratch/log" "$python" "$check" "$gds"
    if [ "$status" -ne 0 ] || [ "$(wc -l <"$scratch/log")" -ne 1 ] \
            || ! grep -q "^$name $(basename "$gds" .gds): " "$scratch/log"; then
        echo "FAIL: $gds gave exit $status, expected 0 and one summary line" >&2
        cat "$scratch/log" >&2
        exit 1
    fi
    echo "ok: $(cat "$scratch/log")"
}

expect_failure() {
    local pattern=$1 log=$scratch/log
    shift
    run_check "$log" "$@"
    if [ "$status" -ne 1 ] || ! grep -q -F -- "$pattern" "$log"; then
        echo "FAIL: $* gave exit $status, expected 1 naming '$pattern'" >&2
        cat "$log" >&2
        exit 1
    fi
}

# ----------------------------------------------------------------------------
# Input errors
# ----------------------------------------------------------------------------

# a missing file and a file without a GDS header
expect_unreadable() {
    local check=$1 garbled=$2
    expect_failure "cannot read $scratch/missing.gds" "$python" "$check" "$scratch/missing.gds"
    echo "ok: a missing file fails naming it"

    expect_failure "garbled.gds is not a GDS file" "$python" "$check" "$garbled"
    echo "ok: a garbled file fails"
}

expect_unknown_cell() {
    local check=$1 gds=$2
    expect_failure "cell nosuch not found" "$python" "$check" "$gds" --cell nosuch
    echo "ok: an unknown top cell fails naming it"
}

# copy of a check and layout_common.py beside a scratch tech file, named in copied and tech
copy_check() {
    local check=$1 copy=$scratch/repository
    tech=$copy/tech/sg13g2.json
    mkdir -p "$copy/checks" "$(dirname "$tech")"
    cp "checks/$check" checks/layout_common.py "$copy/checks/"
    copied=$copy/checks/$check
}
