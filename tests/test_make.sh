#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# test_make.sh    failing commands in the Makefile's recipes
# ----------------------------------------------------------------------------
set -eu

cd "$(dirname "$0")/.."
root=$PWD
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT

# a multa that builds nothing and fails the size report named in FAIL_SIZE
cat > "$scratch/multa" <<'EOF'
#!/usr/bin/env bash
case "$1 ${2:-}" in
    "build all") exit 0 ;;
    "size $FAIL_SIZE") echo "partial $2 report"; exit 1 ;;
    "size "*) echo "whole $2 report" ;;
esac
EOF
chmod +x "$scratch/multa"

# the layouts target in a scratch folder, over an old sizing report, without
# the device tables, which the scratch folder has no deck for
layouts() {
    rm -rf "$scratch/work"
    mkdir -p "$scratch/work/build/report"
    echo "old report" > "$scratch/work/build/report/sizing.txt"
    FAIL_SIZE=$1 make -s -C "$scratch/work" -f "$root/Makefile" layouts \
        CARGO=true MULTA="$scratch/multa" TABLE_STAMP= >"$scratch/log" 2>&1
}

expect_kept() {
    local name=$1 failing=$2
    if layouts "$failing"; then
        echo "FAIL: $name: make layouts passed" >&2
        cat "$scratch/log" >&2
        exit 1
    fi
    if [ "$(cat "$scratch/work/build/report/sizing.txt")" != "old report" ]; then
        echo "FAIL: $name: the sizing report was replaced" >&2
        exit 1
    fi
    echo "ok    $name"
}

# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

expect_kept "size ota fails before size bias" ota
expect_kept "size bias fails last" bias

layouts none || { echo "FAIL: make layouts failed with both reports whole" >&2; cat "$scratch/log" >&2; exit 1; }
report=$scratch/work/build/report/sizing.txt
if ! grep -q "whole ota report" "$report" || ! grep -q "whole bias report" "$report" \
        || [ -e "$report.part" ]; then
    echo "FAIL: both reports whole gave another sizing report" >&2
    cat "$report" >&2
    exit 1
fi
echo "ok    both reports whole"

# the device tables are made before the blocks, whose sizing reads them
make -s -n -W benches/tables/hv_table.sp layouts CARGO=true MULTA=multa >"$scratch/order" 2>&1 || {
    echo "FAIL: make -n layouts failed" >&2
    cat "$scratch/order" >&2
    exit 1
}
tables_line=$(grep -n -m 1 'run_tables.sh' "$scratch/order" | cut -d : -f 1)
build_line=$(grep -n -m 1 'multa build all' "$scratch/order" | cut -d : -f 1)
if [ -z "$tables_line" ] || [ -z "$build_line" ] || [ "$tables_line" -gt "$build_line" ]; then
    echo "FAIL: make layouts does not make the tables before it builds the blocks" >&2
    cat "$scratch/order" >&2
    exit 1
fi
echo "ok    tables before the blocks"

# the datasheet's tables are compared with the run that make test has just made
make -s -n test CARGO=true MULTA=multa >"$scratch/order" 2>&1 || {
    echo "FAIL: make -n test failed" >&2
    cat "$scratch/order" >&2
    exit 1
}
signoff_line=$(grep -n -m 1 '^signoff run signoff/afe.toml$' "$scratch/order" | cut -d : -f 1)
tables_line=$(grep -n -m 1 'scripts/datasheet_tables.py' "$scratch/order" | cut -d : -f 1)
if [ -z "$signoff_line" ] || [ -z "$tables_line" ] || [ "$signoff_line" -gt "$tables_line" ]; then
    echo "FAIL: make test does not compare the datasheet's tables after signoff run signoff/afe.toml" >&2
    exit 1
fi
echo "ok    datasheet tables after the sign-off"

# ----------------------------------------------------------------------------
# Study reports
# ----------------------------------------------------------------------------

# a report script that writes a new report and exits with STUDY_EXIT
cat > "$scratch/study_report" <<'SCRIPT'
#!/usr/bin/env bash
echo "new report"
exit "$STUDY_EXIT"
SCRIPT
chmod +x "$scratch/study_report"

# the crossings target in a scratch folder over an old report, with no runs
study() {
    rm -rf "$scratch/work"
    mkdir -p "$scratch/work/build/report" "$scratch/work/report"
    echo "old report" > "$scratch/work/report/crossings.md"
    STUDY_EXIT=$1 FAIL_SIZE=none make -s -C "$scratch/work" -f "$root/Makefile" crossings \
        CARGO=true MULTA="$scratch/multa" TABLE_STAMP= CROSSINGS_RUN=true CROSSINGS_REPORT="$scratch/study_report" \
        >"$scratch/log" 2>&1
}

expect_study() {
    local name=$1 status=$2 passes=$3 kept=$4 result
    if study "$status"; then result=pass; else result=fail; fi
    if [ "$result" != "$passes" ] || [ "$(cat "$scratch/work/report/crossings.md")" != "$kept" ]; then
        echo "FAIL: $name: make crossings gave $result with the report '$(cat "$scratch/work/report/crossings.md")'" >&2
        cat "$scratch/log" >&2
        exit 1
    fi
    echo "ok    $name"
}

expect_study "a study report without misses" 0 pass "new report"
expect_study "a study report with an unlisted miss" 1 fail "new report"
expect_study "a broken study run" 2 fail "old report"
