#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# test_design_review.sh    review table states and keys against pending
# ----------------------------------------------------------------------------
set -eu

cd "$(dirname "$0")/.."
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT
document=doc/design_review.rst
pending=signoff/pending

run() {
    python3 tests/design_review_keys.py "$1" "$2" >"$scratch/log" 2>&1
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

expect_failure() {
    local name=$1 doc=$2 keys=$3 says=$4
    if run "$doc" "$keys"; then
        echo "FAIL: $name passed" >&2
        cat "$scratch/log" >&2
        exit 1
    fi
    grep -qF -- "$says" "$scratch/log" || { echo "FAIL: $name did not say '$says'" >&2; cat "$scratch/log" >&2; exit 1; }
    echo "ok    $name fails"
}

# ----------------------------------------------------------------------------
# Document
# ----------------------------------------------------------------------------

run "$document" "$pending" || { cat "$scratch/log" >&2; echo "FAIL: $document against $pending" >&2; exit 1; }
cat "$scratch/log"

# ----------------------------------------------------------------------------
# Keys
# ----------------------------------------------------------------------------

# R3 made open in a copy, under a key of its own added to a copy of the
# pending file, so the cases below hold whichever rows are still open
copy "$document" '/^   \* - R3$/,/^   \* - R4$/{s/^     - Covered$/     - Not built/;s/^     -$/     - ``multa:test:open_row``/}' \
    "$scratch/open.rst"
cp "$pending" "$scratch/open_pending"
echo "multa:test:open_row                  not built: the open row of the review-table test" >>"$scratch/open_pending"
run "$scratch/open.rst" "$scratch/open_pending" || {
    cat "$scratch/log" >&2
    echo "FAIL: the copy with R3 open under its own pending key is refused" >&2
    exit 1
}
echo "ok    an open row with its pending key"

copy "$scratch/open.rst" 's/^     - ``multa:test:open_row``$/     - ``multa:test:open_row``, ``multa:study:unplanned``/' \
    "$scratch/not_pending.rst"
expect_failure "a key that is not pending" "$scratch/not_pending.rst" "$scratch/open_pending" \
    "R3 names multa:study:unplanned, which is not in"

expect_failure "a pending file without a key of an open row" "$scratch/open.rst" "$pending" \
    "R3 names multa:test:open_row, which is not in"

copy "$document" '/^   \* - R5$/,/^   \* - R6$/s/^     -$/     - ``multa:next:folded_cascode``/' "$scratch/covered_pending.rst"
expect_failure "a covered row with a pending key" "$scratch/covered_pending.rst" "$pending" \
    "R5 is Covered but names multa:next:folded_cascode"

copy "$document" '/^   \* - R3$/,/^   \* - R4$/s/^     -$/     - ``multa:klvs:blocks``/' "$scratch/covered_closed.rst"
expect_failure "a covered row with a key no longer pending" "$scratch/covered_closed.rst" "$pending" \
    "R3 is Covered but names multa:klvs:blocks"

copy "$scratch/open.rst" 's/^     - ``multa:test:open_row``$/     -/' "$scratch/open_without_key.rst"
expect_failure "an open row without a key" "$scratch/open_without_key.rst" "$scratch/open_pending" \
    "R3 is Not built but names no pending key"

# ----------------------------------------------------------------------------
# States and order
# ----------------------------------------------------------------------------

copy "$document" '/^   \* - R3$/,/^   \* - R4$/s/^     - Covered$/     - Covered for the primitives/' "$scratch/state.rst"
expect_failure "a state of no known kind" "$scratch/state.rst" "$pending" \
    "R3: state 'Covered for the primitives' is none of"

copy "$document" 's/^   \* - R12$/   * - R19/' "$scratch/order.rst"
expect_failure "an Id out of order" "$scratch/order.rst" "$pending" "R13 stands after R19"

copy "$document" 's/^   \* - R12$/   * - R11/' "$scratch/twice.rst"
expect_failure "an Id twice" "$scratch/twice.rst" "$pending" "R11 stands twice"

# ----------------------------------------------------------------------------
# Garbled and missing input
# ----------------------------------------------------------------------------

copy "$scratch/open.rst" 's/^     - ``multa:test:open_row``$/     - None/' "$scratch/none.rst"
expect_failure "a last column of words" "$scratch/none.rst" "$scratch/open_pending" \
    "R3: last column is not a list of keys in double backquotes: 'None'"

copy "$scratch/open.rst" 's/^     - ``multa:test:open_row``$/     - `multa:test:open_row`/' "$scratch/single.rst"
expect_failure "a key in single backquotes" "$scratch/single.rst" "$scratch/open_pending" \
    "R3: last column is not a list of keys in double backquotes"

copy "$document" '/^   \* - R18$/,$s/^     - Medium$//' "$scratch/short_row.rst"
expect_failure "a row short of a cell" "$scratch/short_row.rst" "$pending" "R18: 6 cells against 7"

copy "$document" 's/^     - Pending rows$/     - Open rows/' "$scratch/header.rst"
expect_failure "a table without its key column" "$scratch/header.rst" "$pending" "has no Id, State and Pending rows"

copy "$document" 's/^   \* - R14$/  * - R14/' "$scratch/unread.rst"
expect_failure "a line that is no part of a table" "$scratch/unread.rst" "$pending" "is not read as part of a list-table"

copy "$document" '/^2\. Findings of the design review$/,$d' "$scratch/no_table.rst"
expect_failure "a document without tables" "$scratch/no_table.rst" "$pending" "holds no list-table"

copy "$pending" 's/^multa:next:folded_cascode /multa next folded_cascode /' "$scratch/pending_garbled"
expect_failure "a pending line without a key" "$document" "$scratch/pending_garbled" "does not begin with a key"

expect_failure "a missing document" "$scratch/absent.rst" "$pending" "No such file"
expect_failure "a missing pending file" "$document" "$scratch/absent" "No such file"

echo "design review: all checks pass"
