#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# test_thd_bench.sh    thd bench and its FFT script on known distortion
# ----------------------------------------------------------------------------
set -eu

source "$(dirname "$0")/bench_harness.sh"
cases=tests/cases/afe_benches
thd=benches/thd.sp
script=benches/thd.py
records=$scratch/records
mkdir -p "$records"

for file in "$thd" "$script"; do
    [ -f "$file" ] || { echo "FAIL: $file is missing" >&2; exit 1; }
done

# ----------------------------------------------------------------------------
# Generator
# ----------------------------------------------------------------------------

# A record as thd.sp writes it, of CYCLES of a 1 V sine at 1.65 V in SAMPLES
# steps of 3.1 us after 2 cycles, with harmonics given as ORDER:DBC, and the
# two lines of run.log that thd.py reads.
cat >"$scratch/synthesize.py" <<'PYTHON'
import math
import os
import sys

folder, cycles, samples = sys.argv[1], float(sys.argv[2]), int(sys.argv[3])
harmonics = [(int(order), float(dbc)) for order, dbc in (pair.split(":") for pair in sys.argv[4:])]
step = 3.1e-6
f0 = cycles / (samples * step)
start = 2 / f0

os.makedirs(folder, exist_ok=True)
with open(os.path.join(folder, "thd_record.txt"), "w") as record:
    record.write(" time                v(out)             \n")
    for index in range(samples):
        time = start + index * step
        phase = 2 * math.pi * f0 * time
        value = 1.65 + math.sin(phase)
        for order, dbc in harmonics:
            value += 10 ** (dbc / 20) * math.sin(order * phase + 0.3 * order)
        record.write(f" {time:.12e}  {value:.12e} \n")
with open(os.path.join(folder, "run.log"), "w") as log:
    log.write(f"f0_hz = {f0:.12e}\nrecord_samples = {samples:.12e}\n")
PYTHON

# synthesize NAME CYCLES SAMPLES [ORDER:DBC ...]
synthesize() {
    python3 "$scratch/synthesize.py" "$records/$1" "${@:2}"
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

# Run thd.py on FOLDER and print thd_db, or the reason there is none.
post() {
    local folder=$1 output
    if ! output=$(SIGNOFF_DIR=$folder python3 "$script" 2>&1); then
        echo "thd.py failed: $(tail -n 1 <<<"$output")"
        return 1
    fi
    printf '%s\n' "$output" >"$folder/post.log"
    figure thd_db "$folder/post.log"
}

# Run BENCH on REFERENCE as signoff does, the deck and then thd.py in the
# run's folder, and print thd_db or the reason there is none.
bench_post() {
    local bench=$1 reference=$2 run log folder
    run=$(run_of "$bench" "$reference")
    folder=$run.folder
    if [ ! -d "$folder" ]; then
        rm -f "$scratch/thd_record.txt"
        log=$(simulate "$bench" "$reference") || { echo "$log"; return 1; }
        mkdir -p "$folder"
        cp "$log" "$folder/run.log"
        if [ -f "$scratch/thd_record.txt" ]; then
            mv "$scratch/thd_record.txt" "$folder/"
        fi
    fi
    post "$folder"
}

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

# the command after LABEL and REASON fails, for a reason that matches REASON
expect_thd_refused() {
    local label=$1 reason=$2 output
    shift 2
    if output=$("$@"); then
        fail "$label gave thd_db = $output"
    elif ! [[ $output =~ $reason ]]; then
        fail "$label failed for another reason: $output"
    else
        echo "ok    $label fails: $output"
    fi
}

expect_record() {
    expect_value "record $1" thd_db "$2" "$3" post "$records/$1"
}

expect_refused() {
    expect_thd_refused "record $1" "$2" post "$records/$1"
}

expect_bench() {
    [ -f "$cases/$1" ] || { fail "$cases/$1 is missing"; return 0; }
    expect_value "$1" thd_db "$2" "$3" bench_post "$thd" "$cases/$1"
}

expect_bench_below() {
    local reference=$1 most=$2 value
    [ -f "$cases/$reference" ] || { fail "$cases/$reference is missing"; return 0; }
    if ! value=$(bench_post "$thd" "$cases/$reference"); then
        fail "$reference: $value"
    elif awk -v value="$value" -v most="$most" 'BEGIN { exit !(value < most) }'; then
        echo "ok    $reference    thd_db = $value, under $most"
    else
        fail "$reference: thd_db = $value, not under $most"
    fi
}

expect_bench_refused() {
    local bench=$1 reference=$2 reason=$3
    [ -f "$reference" ] || { fail "$reference is missing"; return 0; }
    expect_thd_refused "$(basename "$reference") on $(basename "$bench")" "$reason" bench_post "$bench" "$reference"
}

# ----------------------------------------------------------------------------
# Script on synthesized records
# ----------------------------------------------------------------------------

# hand THD, 10 log10 of the summed harmonic power over the fundamental's
synthesize h2_60        31 1024 2:-60
synthesize h2_60_h3_80  31 1024 2:-60 3:-80
synthesize h9_80_h10_50 31 1024 9:-80 10:-50
synthesize all_80       31 1024 2:-80 3:-80 4:-80 5:-80 6:-80 7:-80 8:-80 9:-80
synthesize h3_69p9      31 1024 3:-69.9
synthesize h3_70p1      31 1024 3:-70.1
synthesize m7_n128      7  128  9:-60
synthesize m31_near     31.00000002 1024 2:-60

# -60 and -80 dB summed: 10 log10(1e-6 + 1e-8) = -59.957 dB
expect_record h2_60        -60.000 0.001
expect_record h2_60_h3_80  -59.957 0.001
# the tenth harmonic lies outside the sum
expect_record h9_80_h10_50 -80.000 0.001
# eight harmonics at -80 dB: -80 + 10 log10(8) = -70.969 dB
expect_record all_80       -70.969 0.001
expect_record h3_69p9      -69.900 0.001
expect_record h3_70p1      -70.100 0.001
# the ninth harmonic of 7 cycles in bin 63, one under half of 128 samples
expect_record m7_n128      -60.000 0.001
# 2e-8 cycles off, within the 1e-9 relative tolerance of 3.1e-8 cycles
expect_record m31_near     -60.000 0.001

# ----------------------------------------------------------------------------
# Records refused
# ----------------------------------------------------------------------------

synthesize cycles_31p5  31.5    1024 2:-60
synthesize cycles_far   31.0000001 1024 2:-60
synthesize cycles_33    33      1024 2:-60
synthesize samples_1000 31      1000 2:-60
synthesize m11_n128     11      128  2:-60
expect_refused cycles_31p5  "31.5 cycles .* not a whole number"
expect_refused cycles_far   "31.0000001 cycles .* not a whole number"
expect_refused cycles_33    "33 cycles, which is not a prime"
expect_refused samples_1000 "1000 samples are no power of two"
expect_refused m11_n128     "harmonic 9 of 11 cycles does not lie below half of 128"

# one sample moved by 5e-9 and 2e-8 of a step, either side of the 1e-8 tolerance
for shift in 5e-9 2e-8; do
    synthesize "shift_$shift" 31 1024 2:-60
    awk -v shift="$shift" 'NR == 501 { $1 = sprintf("%.12e", $1 + shift * 3.1e-6) } { print }' \
        "$records/shift_$shift/thd_record.txt" >"$scratch/shifted"
    mv "$scratch/shifted" "$records/shift_$shift/thd_record.txt"
done
expect_record  shift_5e-9 -60.000 0.001
expect_refused shift_2e-8 "not evenly spaced"

# a tone at 29 cycles, where the deck claims 31
synthesize wrong_tone 29 1024 2:-60
sed -i 's/^f0_hz = .*/f0_hz = 9.765625000000e+03/' "$records/wrong_tone/run.log"
expect_refused wrong_tone "largest tone lies in bin 29"

# records cut short, to another length and to another power of two
for length in 1000 512; do
    synthesize "short_$length" 31 1024 2:-60
    head -n $((length + 1)) "$records/short_$length/thd_record.txt" >"$scratch/short"
    mv "$scratch/short" "$records/short_$length/thd_record.txt"
    expect_refused "short_$length" "holds $length samples, the deck printed 1024"
done

# missing and garbled input
synthesize no_record 31 1024 2:-60
rm "$records/no_record/thd_record.txt"
expect_refused no_record "can't read .*thd_record.txt"

synthesize no_log 31 1024 2:-60
rm "$records/no_log/run.log"
expect_refused no_log "can't read .*run.log"

synthesize no_f0 31 1024 2:-60
sed -i '/^f0_hz/d' "$records/no_f0/run.log"
expect_refused no_f0 "no line 'f0_hz = number'"

synthesize f0_twice 31 1024 2:-60
sed -n '1p' "$records/f0_twice/run.log" >>"$records/f0_twice/run.log"
expect_refused f0_twice "prints f0_hz 2 times"

synthesize f0_garbled 31 1024 2:-60
sed -i 's/^f0_hz = .*/f0_hz = 9.77e+03,0/' "$records/f0_garbled/run.log"
expect_refused f0_garbled "is not a number"

synthesize no_header 31 1024 2:-60
sed -i '1d' "$records/no_header/thd_record.txt"
expect_refused no_header "does not begin with the header"

synthesize empty 31 1024 2:-60
: >"$records/empty/thd_record.txt"
expect_refused empty "does not begin with the header"

synthesize garbled 31 1024 2:-60
garble() {
    awk -v text="$2" 'NR == 300 { $2 = text } { print }' "$records/$1/thd_record.txt" >"$scratch/garbled"
    mv "$scratch/garbled" "$records/$1/thd_record.txt"
}
garble garbled 1.6x0e+00
expect_refused garbled "line 300: '1.6x0e\+00' is not a number"

synthesize not_finite 31 1024 2:-60
garble not_finite nan
expect_refused not_finite "line 300: 'nan' is not a number"

synthesize three_fields 31 1024 2:-60
sed -i '300s/$/ 1.0e+00/' "$records/three_fields/thd_record.txt"
expect_refused three_fields "line 300: 3 fields in place of 2"

# binary records, a raw file of ngspice's binary format and bytes that are no UTF-8
synthesize binary 31 1024 2:-60
python3 -c 'import struct, sys; sys.stdout.buffer.write(b"Binary:\n" + struct.pack("<4d", 0, 1.65, 3.1e-6, 1.7))' \
    >"$records/binary/thd_record.txt"
expect_refused binary "thd_record.txt is not a text file: byte 8 is NUL"

synthesize latin 31 1024 2:-60
printf ' time v(out)\n \xb5s\n' >"$records/latin/thd_record.txt"
expect_refused latin "thd_record.txt is not a text file: byte 14 is not UTF-8"

synthesize binary_log 31 1024 2:-60
printf '\x1f\x8b\x08\x08' >"$records/binary_log/run.log"
expect_refused binary_log "run.log is not a text file: byte 1 is not UTF-8"

if output=$(env -u SIGNOFF_DIR python3 "$script" 2>&1); then
    fail "thd.py without SIGNOFF_DIR gave $output"
elif [[ $output =~ "SIGNOFF_DIR is not set" ]]; then
    echo "ok    no SIGNOFF_DIR fails: $output"
else
    fail "thd.py without SIGNOFF_DIR failed for another reason: $output"
fi

# ----------------------------------------------------------------------------
# Bench on stand-ins
# ----------------------------------------------------------------------------

# HD2 = 200 kOhm x k x 0.5 V in each file. A bench at a gain of -1 or with
# half the amplitude reads 12 dB or 6 dB lower, and one that records another
# node reads no distortion.
expect_bench thd_square_60db.spice   -60.00 0.01
expect_bench thd_square_69p8db.spice -69.80 0.01
expect_bench thd_square_70p2db.spice -70.20 0.01
expect_bench_below thd_linear.spice  -120

# the figures that thd.py reads, as the deck prints them
log=$(run_of "$thd" "$cases/thd_square_60db.spice").folder/run.log
expect_value thd_square_60db.spice f0_hz          9765.625 0.000001 figure f0_hz "$log"
expect_value thd_square_60db.spice record_samples 1024     0        figure record_samples "$log"

expect_bench_refused "$thd" "$cases/no_subcircuit.spice" "ngspice"

# the deck with its print lines, and then its wrdata line, taken out
silent=$scratch/silent_thd.sp
grep -vE '^print ' "$thd" >"$silent"
unwritten=$scratch/unwritten_thd.sp
grep -vE '^wrdata ' "$thd" >"$unwritten"
for variant in "$silent" "$unwritten"; do
    if cmp -s "$thd" "$variant"; then
        fail "$thd has no line to take out for $(basename "$variant")"
    fi
done
expect_bench_refused "$silent"    "$cases/thd_square_60db.spice" "no line 'f0_hz = number'"
expect_bench_refused "$unwritten" "$cases/thd_square_60db.spice" "can't read .*thd_record.txt"

# ----------------------------------------------------------------------------
# Verdict
# ----------------------------------------------------------------------------

verdict "thd bench checks" "thd bench"
