#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# report_harness.sh    runs and checks shared by the report tests
# ----------------------------------------------------------------------------

scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

# report_command of the test outside set -e, its output in $scratch/report,
# its messages in $scratch/log and its exit code in status
report() {
    status=0
    report_command </dev/null >"$scratch/report" 2>"$scratch/log" || status=$?
}

# FOLDER emptied and filled with copies of FILES, for one change at a time
fresh_copy() {
    local folder=$1
    shift
    rm -rf "$folder"
    mkdir -p "$folder"
    cp -r "$@" "$folder/"
}

# every line after the header of each FILE in the other order
reverse_lines() {
    local file
    for file in "$@"; do
        { head -n 1 "$file"; tail -n +2 "$file" | tac; } >"$file.new"
        mv "$file.new" "$file"
    done
}

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

# exit code STATUS and the report through FILTER equal to the lines on input
expect_lines() {
    local name=$1 want_status=$2 output
    shift 2
    report
    if [ "$status" != "$want_status" ]; then
        echo "FAIL: $name exited $status, not $want_status" >&2
        cat "$scratch/log" >&2
        exit 1
    fi
    output=$("$@" <"$scratch/report" || true)
    if [ "$output" != "$(cat)" ]; then
        echo "FAIL: $name gave the lines" >&2
        echo "$output" >&2
        exit 1
    fi
    echo "ok    $name"
}

# any exit code but 0, with PATTERN in the messages
expect_failure() {
    local name=$1 pattern=$2
    report
    if [ "$status" = 0 ]; then
        echo "FAIL: $name passed" >&2
        exit 1
    fi
    grep -q -- "$pattern" "$scratch/log" || { echo "FAIL: $name did not say '$pattern'" >&2; cat "$scratch/log" >&2; exit 1; }
    echo "ok    $name fails"
}

# exit code 2 for broken input, no report and PATTERN in the messages
expect_refusal() {
    local name=$1 pattern=$2
    report
    if [ "$status" != 2 ]; then
        echo "FAIL: $name exited $status, not 2" >&2
        exit 1
    fi
    [ ! -s "$scratch/report" ] || { echo "FAIL: $name wrote a report" >&2; exit 1; }
    grep -q -- "$pattern" "$scratch/log" || { echo "FAIL: $name did not say '$pattern'" >&2; cat "$scratch/log" >&2; exit 1; }
    echo "ok    $name fails"
}
