#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# crossings.sh    benches of the extracted multa_afe at every crossing
# ----------------------------------------------------------------------------
set -eu

cd "$(dirname "$0")/.."
config=signoff/crossings.toml
benches="loop range supply startup"
jobs=${JOBS:-2}
out=build/signoff/crossings
records=build/report/crossings
. studies/record.sh

command -v signoff >/dev/null || fail "signoff is not on PATH"
[ -f build/gds/multa_afe.gds ] || fail "no build/gds/multa_afe.gds; run make first"

# only the corners that the configuration adds to its includes
crossings=$(python3 - "$config" <<'PYTHON'
import sys, tomllib
with open(sys.argv[1], "rb") as handle:
    corners = tomllib.load(handle).get("corner", [])
print(" ".join(corner["name"] for corner in corners))
PYTHON
)
[ -n "$crossings" ] || fail "$config adds no corner"

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
# Each crossing runs alone, so a run that gives no value voids its row at that
# crossing only.

rm -rf "$out"
start_records
extract "$config" "$out"
for crossing in $crossings; do
    run "$crossing" "$out/$crossing" \
        "signoff sim $config $benches --corner $crossing -j $jobs --out $out/$crossing"
done
