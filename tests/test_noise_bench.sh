#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# test_noise_bench.sh    noise bench on sources of known density
# ----------------------------------------------------------------------------
set -eu

source "$(dirname "$0")/bench_harness.sh"
cases=tests/cases/afe_benches
noise=benches/noise.sp

# ----------------------------------------------------------------------------
# Known sources
# ----------------------------------------------------------------------------

# hand figures in each file, each within about 0.15 %
expect_rows "$noise" vn_1k_nv vn_int_uv <<'ROWS'
#                           vn_1k_nv        vn_int_uv
noise_white_10k.spice       12.875  0.02    12.875  0.02
noise_white_40k.spice       25.750  0.04    25.749  0.04
noise_white_125c.spice      14.828  0.02    14.828  0.02

# density off the flat part, power near the lower edge of the band, and
# flicker noise with its corner inside the band
noise_pole_1k.spice         28.789  0.04    1.6080  0.0024
noise_pole_10hz.spice       1.2874  0.0019  0.36081 0.0005
noise_flicker.spice         14.717  0.02    4.3449  0.0065

# noise divided by the buffer's gain, which falls past 100 kHz
noise_slow_buffer.spice     12.875  0.02    12.875  0.02
ROWS

# a spot frequency between points, which the bench interpolates; 900 Hz on
# the 1 kHz pole reads sqrt(4kTR / (1 + 0.81)) = 30.262 nV/rtHz
spot=$scratch/noise_spot_900.sp
sed 's/^\.param spot       = 1k$/.param spot       = 900/' "$noise" >"$spot"
if cmp -s "$noise" "$spot"; then
    fail "$noise has no line '.param spot = 1k' to move"
else
    expect "$spot" noise_pole_1k.spice vn_1k_nv 30.262 0.04
fi

# a spectrum of nan voids the run, with the reason
expect_void "$noise" noise_negative.spice '^noise: the input-referred spectrum is not a positive number' \
    vn_1k_nv vn_int_uv

# ----------------------------------------------------------------------------
# Broken input
# ----------------------------------------------------------------------------

expect_no_figure "$noise" "$cases/no_subcircuit.spice" vn_1k_nv "ngspice"

# the bench indents no print line, so both go
expect_silent "$noise" "$cases/noise_white_10k.spice" vn_1k_nv
expect_silent "$noise" "$cases/noise_white_10k.spice" vn_int_uv

# ----------------------------------------------------------------------------
# Verdict
# ----------------------------------------------------------------------------

verdict "noise bench checks" "noise bench"
