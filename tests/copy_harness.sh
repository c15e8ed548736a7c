# ----------------------------------------------------------------------------
# copy_harness.sh    project copy and layout checks for rebuilt blocks
# ----------------------------------------------------------------------------
# The caller sets root, scratch, copy and python_exe, and a local array
# failures, which the checks append to.

fail() {
    echo "FAIL: $*" >&2
    exit 1
}

# ---------------------------------------------------------------- copy ------

# the tracked files, the leaf cache and a link to the device tables
make_copy() {
    mkdir -p "$copy"
    git ls-files -z | xargs -0 tar -cf - | tar -xf - -C "$copy"
    mkdir -p "$copy/build"
    [ -d build/leaf ] && cp -r build/leaf "$copy/build/"
    ln -s "$root/build/tables" "$copy/build/tables"
}

empty_build() {
    rm -rf "$copy/build/spice" "$copy/build/cdl" "$copy/build/gds" "$copy/build/lef" "$copy/build/signoff"
}

# ---------------------------------------------------------------- checks ----

# the kit's DRC and LVS through signoff on the copy
check_drc_lvs() {
    local log=$scratch/log items
    if ! (cd "$copy" && signoff run signoff/afe.toml --only drc,lvs >"$log" 2>&1); then
        items=$(grep -E '^ +fail ' "$log" | sed -E 's/^ +fail ([^:]+):.*/\1/' | paste -sd ' ' - || true)
        failures+=("signoff fails ${items:-$(tail -1 "$log")}")
    elif ! grep -q '^PASS  drc' "$log" || ! grep -q '^PASS  lvs' "$log"; then
        failures+=("signoff passes no drc and lvs")
    fi
}

# the own checks that the kit's deck does not make
check_own() {
    local log=$scratch/log check
    for check in rules rings vss_metal; do
        if ! (cd "$copy" && "$python_exe" checks/$check.py build/gds/multa_afe.gds >"$log" 2>&1); then
            failures+=("checks/$check.py: $(grep -m1 -E ' [1-9][0-9]* violations' "$log" || grep -m1 -v '^ok' "$log" || true)")
        fi
    done
    if ! (cd "$copy" && "$python_exe" checks/centroid.py build/gds/multa_ota.gds --cell multa_ota_pair >"$log" 2>&1); then
        failures+=("checks/centroid.py: $(head -1 "$log")")
    fi
}

# the failures joined into reason, which stays as it was when there are none
join_failures() {
    if [ ${#failures[@]} -gt 0 ]; then
        reason=$(printf '%s; ' "${failures[@]}")
        reason=${reason%; }
    fi
}
