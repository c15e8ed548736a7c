#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# va_compare.py    Verilog-A model against the extracted multa_ota
# ----------------------------------------------------------------------------

import argparse
import sys

from va_records import EXTRACTED, MODEL, figure, read_runs

# Each tolerance lies under the move that a process corner gives the figure
# of the extracted multa_ota alone, where one does, so a model within it is
# told from the OTA at another corner. The moves are those of `signoff sim
# signoff/afe.toml ota_loop ota_op ota_slew ota_range` at the seven corners.
# Every tolerance fails a factor of 2.
FIGURES = [
    # bench       figure          unit    tolerance  relative
    ("ota_loop",  "dc_gain_db",   "dB",   1.0,       False),   # corners move it under 0.4 dB; a sixth of 6 dB
    ("ota_loop",  "ugf_mhz",      "MHz",  0.10,      True),    # ss_hot_low -27 %, ff_cold_high +29 %
    ("ota_loop",  "pm_deg",       "deg",  5.0,       False),   # ff_hot_high -9.2 deg, ss_cold +8.8 deg
    ("ota_slew",  "sr_rise_vus",  "V/us", 0.05,      True),    # ss_hot_low -11.5 %
    ("ota_slew",  "sr_fall_vus",  "V/us", 0.05,      True),    # ss_hot_low -10.8 %
    ("ota_range", "out_low_v",    "V",    0.015,     False),   # ss_cold -16 mV
    ("ota_range", "out_high_v",   "V",    0.015,     False),   # ss_cold +31 mV
    ("ota_op",    "idd_ua",       "uA",   0.03,      True),    # ss_hot_low -3.6 %
    ("ota_op",    "vos_mv",       "mV",   0.1,       False),   # a fourteenth of the 1.42 mV sigma
]


def broken(message):
    sys.stderr.write(f"va_compare: {message}\n")
    sys.exit(2)


def tolerance_text(tolerance, relative, unit):
    return f"{tolerance * 100:g} %" if relative else f"{tolerance:g} {unit}"


def main():
    parser = argparse.ArgumentParser(description="Compare the Verilog-A model of multa_ota with its extracted netlist.")
    parser.add_argument("model", help="record of scripts/va_bench.py on the compiled model")
    parser.add_argument("extracted", help="record of signoff sim on the extracted multa_ota")
    arguments = parser.parse_args()

    model = read_runs(arguments.model, MODEL, broken)
    extracted = read_runs(arguments.extracted, EXTRACTED, broken)

    rows, misses = [], []
    for bench, name, unit, tolerance, relative in FIGURES:
        ours = figure(model, bench, name, arguments.model, broken)
        theirs = figure(extracted, bench, name, arguments.extracted, broken)
        difference = ours - theirs
        if relative:
            if theirs <= 0:
                broken(f"{arguments.extracted}: {name} = {theirs:g} leaves no relative tolerance")
            off = abs(difference) / theirs
            shown = f"{difference / theirs * 100:+.2f} %"
        else:
            off = abs(difference)
            shown = f"{difference:+.4g} {unit}"
        within = off <= tolerance
        rows.append((name, unit, f"{ours:.6g}", f"{theirs:.6g}", shown, tolerance_text(tolerance, relative, unit),
                     "ok" if within else "MISS"))
        if not within:
            misses.append(f"{name} differs by {shown}, over {tolerance_text(tolerance, relative, unit)}")

    header = ("figure", "unit", "model", "extracted", "difference", "tolerance", "")
    widths = [max(len(row[column]) for row in rows + [header]) for column in range(len(header))]
    for row in [header] + rows:
        print("  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip())

    for miss in misses:
        sys.stderr.write(f"va_compare: {miss}\n")
    if misses:
        sys.exit(1)
    print(f"va_compare: all {len(rows)} figures within tolerance")


if __name__ == "__main__":
    main()
