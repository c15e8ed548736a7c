#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# test_worked_example.sh    worked-example runner and the extracted model cards
# ----------------------------------------------------------------------------
set -eu

cd "$(dirname "$0")/.."
root=$PWD
fixtures=tests/fixtures/notes_models
cards=$fixtures/sel_level2.lib
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT
failures=0

fail() {
    echo "FAIL: $*" >&2
    failures=$((failures + 1))
}

# ----------------------------------------------------------------------------
# Model cards
# ----------------------------------------------------------------------------

# Check the committed cards for form, as the notes are not in the repository
cards_whole() {
    awk '
        function flaw(text) { print FILENAME ": " text > "/dev/stderr"; bad = 1 }

        /^\.model SEL/ {
            if (open) flaw("card " name " ends before its TPG=0) line")
            name = $2
            seen[name]++
            count++
            open = 1
        }
        /^\+/ && !open        { flaw("line " FNR " continues no open card") }
        !/^(\.model SEL|\+)/ { flaw("line " FNR " is not part of a .model SEL card") }
        /TPG=0\)/             { open = 0 }

        END {
            if (open) flaw("card " name " ends before its TPG=0) line")
            if (count != 2 || seen["SELn"] != 1 || seen["SELp"] != 1)
                flaw("does not hold exactly the cards SELn and SELp")
            exit bad
        }
    ' "$1"
}

if [ ! -r "$cards" ]; then
    fail "$cards cannot be read"
else
    if cards_whole "$cards"; then
        echo "ok    $cards holds the cards SELn and SELp, whole"
    else
        fail "$cards does not hold the cards SELn and SELp, whole"
    fi

    # each card in turn cut short by its TPG=0) line
    sed '0,/TPG=0)/{/TPG=0)/d}' "$cards" >"$scratch/seln_cut.lib"
    tac "$cards" | sed '0,/TPG=0)/{/TPG=0)/d}' | tac >"$scratch/selp_cut.lib"
    for garbled in "$scratch/seln_cut.lib" "$scratch/selp_cut.lib"; do
        name=$(basename "$garbled")
        if cmp -s "$cards" "$garbled"; then
            fail "$name came out the same as $cards"
        elif cards_whole "$garbled" 2>"$scratch/garbled.log"; then
            fail "the card check passed on $name"
        elif ! grep -q 'ends before its TPG=0) line' "$scratch/garbled.log"; then
            cat "$scratch/garbled.log" >&2
            fail "the card check failed on $name, but did not name the cut card"
        else
            echo "ok    the card check fails on $name"
        fi
    done
fi

if bash "$fixtures/extract.sh" >/dev/null 2>&1; then
    fail "extract.sh ran without the path to the notes"
else
    echo "ok    extract.sh fails without the path to the notes"
fi

# ----------------------------------------------------------------------------
# Runner
# ----------------------------------------------------------------------------

if bash studies/worked_example/run.sh >"$scratch/run.log" 2>&1; then
    echo "ok    run.sh gives every figure"
else
    cat "$scratch/run.log" >&2
    fail "run.sh failed"
fi

# A copy of the study whose large-signal deck no longer prints bwp must show
# bwp as missing and fail.
copy=$scratch/copy
mkdir -p "$copy/studies" "$copy/tests/fixtures"
cp -r studies/worked_example "$copy/studies/"
cp -r "$fixtures" "$copy/tests/fixtures/"
sed -i '/^print bwp$/d' "$copy/studies/worked_example/large_signal.sp"
if cmp -s studies/worked_example/large_signal.sp "$copy/studies/worked_example/large_signal.sp"; then
    fail "large_signal.sp has no line 'print bwp' to take out"
elif MULTA=${MULTA:-$root/target/debug/multa} bash "$copy/studies/worked_example/run.sh" \
    >"$scratch/copy.log" 2>&1; then
    fail "run.sh passed with bwp taken out of its deck"
elif ! grep -qE '^bwp .* missing$' "$scratch/copy.log"; then
    fail "run.sh failed with bwp taken out, but did not print it as missing"
else
    echo "ok    run.sh prints bwp as missing and fails when its deck does not print it"
fi

# ----------------------------------------------------------------------------
# Verdict
# ----------------------------------------------------------------------------

if [ "$failures" -ne 0 ]; then
    echo "FAIL: $failures of the worked-example checks" >&2
    exit 1
fi
echo "worked example: all checks pass"
