# ----------------------------------------------------------------------------
# record.sh    commands of a study, each recorded with its time
# ----------------------------------------------------------------------------
# sourced once records and jobs are set

fail() {
    echo "$(basename "$0"): $*" >&2
    exit 1
}

# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

# empty records with the commit of the layout and the sources changed since
start_records() {
    rm -rf "$records"
    mkdir -p "$records"
    git rev-parse --short HEAD >"$records/commit"
    git status --porcelain -- crates tech scripts/leaf.py Cargo.toml Cargo.lock benches signoff \
        >"$records/changed"
    printf 'name\tfolder\texit\tseconds\tcommand\n' >"$records/runs.tsv"
}

# output to records/NAME.txt below the command, and a line of runs.tsv
# signoff sim exits 1 when a row misses or a run gives no value, which the
# report shows, so only a greater status stops the study
run() {
    local name=$1 folder=$2 command=$3 start status seconds
    echo "\$ $command" | tee "$records/$name.txt"
    start=$(date +%s.%N)
    status=0
    $command >>"$records/$name.txt" 2>&1 || status=$?
    seconds=$(echo "$start $(date +%s.%N)" | awk '{printf "%.1f", $2 - $1}')
    tail -n +2 "$records/$name.txt" | tail -n 12
    echo "$name: exit $status after $seconds s"
    printf '%s\t%s\t%s\t%s\t%s\n' "$name" "$folder" "$status" "$seconds" "$command" >>"$records/runs.tsv"
    [ "$status" -le 1 ] || fail "$name stopped with status $status; see $records/$name.txt"
}

# the LVS match of multa_afe, which signoff sim does not judge
extract() {
    local config=$1 out=$2
    run extract "$out/extract" "signoff extract $config multa_afe -j $jobs --out $out/extract"
    [ "$(tail -n 1 "$records/runs.tsv" | cut -f 3)" = 0 ] || fail "signoff extract failed; see $records/extract.txt"
}
