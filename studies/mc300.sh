#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# mc300.sh    offset of the extracted multa_afe over 300 samples
# ----------------------------------------------------------------------------
set -eu

cd "$(dirname "$0")/.."
config=signoff/afe.toml
corners="tt ss_hot_low ff_cold_high"
samples=300
jobs=${JOBS:-2}
out=build/signoff/mc300
records=build/report/mc300

# CI draws without --seed, which gives the seeds 1 to 30, and --seed 22
# gives 220001 to 220300
seed=22
. studies/record.sh

command -v signoff >/dev/null || fail "signoff is not on PATH"
[ -f build/gds/multa_afe.gds ] || fail "no build/gds/multa_afe.gds; run make first"

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

rm -rf "$out"
start_records
extract "$config" "$out"
for corner in $corners; do
    run "$corner" "$out/$corner" \
        "signoff sim $config offset --corner $corner --samples $samples --seed $seed -j $jobs --out $out/$corner"
done
