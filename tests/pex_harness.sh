#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# pex_harness.sh    runs and failures shared by the extraction tests
# ----------------------------------------------------------------------------

scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT
failures=0

fail() {
    echo "FAIL: $*" >&2
    failures=$((failures + 1))
}

# Run a command into the scratch logs and leave its exit code in status.
run() {
    if "$@" >"$scratch/out" 2>"$scratch/err"; then
        status=0
    else
        status=$?
    fi
}

# The command must exit 1 and say on stderr what matches REASON.
expect_failure() {
    local name=$1 reason=$2
    if [ "$status" -ne 1 ]; then
        fail "$name: exit $status, expected 1"
    elif ! grep -qE -- "$reason" "$scratch/err"; then
        fail "$name failed for another reason: $(cat "$scratch/err")"
    else
        echo "ok    $name fails: $(head -n 1 "$scratch/err")"
    fi
}
