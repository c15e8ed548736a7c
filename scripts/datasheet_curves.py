#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# datasheet_curves.py    typical curves of the datasheet as PNG pictures
# ----------------------------------------------------------------------------

import math
import os
import sys
import tomllib

# bytes of the largest picture committed beside the datasheet
LARGEST = 100_000

CURVES = {
    "loop":        ("loop_curve/tt/loop.dat",            ["frequency", "gain_db", "phase_deg"]),
    "range":       ("range_curve/tt/range.dat",          ["out_v", "gain_db"]),
    "startup_1":   ("startup_curve/tt/startup_1us.dat",   ["time", "vdd_v", "iref_ua"]),
    "startup_100": ("startup_curve/tt/startup_100us.dat", ["time", "vdd_v", "iref_ua"]),
}

PICTURES = ["loop.png", "range.png", "startup.png"]


def fail(message):
    sys.stderr.write(f"datasheet_curves: {message}\n")
    sys.exit(1)


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def read_columns(path, names):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        fail(f"no curve in {path}: {error.strerror}")
    if not lines or lines[0] != names:
        fail(f"{path} does not begin with the columns {' '.join(names)}")
    columns = [[] for _ in names]
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            fail(f"{path} line {number} holds {len(fields)} numbers in place of {len(names)}")
        for column, field in zip(columns, fields):
            try:
                value = float(field)
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                fail(f"{path} line {number} holds '{field}'")
            column.append(value)
    if len(columns[0]) < 2:
        fail(f"{path} holds fewer than two points")
    if any(later <= earlier for earlier, later in zip(columns[0], columns[0][1:])):
        fail(f"{path} has a {names[0]} column that does not rise")
    return dict(zip(names, columns))


def read_limits(path):
    """Limits of the range and start-up rows, drawn over the curves."""
    try:
        with open(path, "rb") as handle:
            specs = {spec["name"]: spec for spec in tomllib.load(handle).get("spec", [])}
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        fail(f"cannot read {path}: {error}")
    try:
        return {"out_low": specs["out_low"]["max"], "out_high": specs["out_high"]["min"],
                "startup": specs["startup_fast"]["min"]}
    except KeyError as error:
        fail(f"{path} has no limit {error} of the rows out_low, out_high and startup_fast")


def check_sizes(folder, names):
    """The named pictures present, and every picture of the folder no larger than LARGEST bytes."""
    try:
        found = [name for name in os.listdir(folder) if name.endswith(".png")]
    except OSError as error:
        fail(f"no folder {folder}: {error.strerror}")
    for name in sorted(set(names) | set(found)):
        path = os.path.join(folder, name)
        try:
            size = os.path.getsize(path)
        except OSError as error:
            fail(f"no picture {path}: {error.strerror}")
        if size > LARGEST:
            fail(f"{path} takes {size} bytes, more than {LARGEST}")


# ----------------------------------------------------------------------------
# Pictures
# ----------------------------------------------------------------------------

def draw(curves, limits, folder):
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as pyplot
    except ImportError:
        fail(f"{sys.executable} has no matplotlib (Debian's python3-matplotlib)")
    pyplot.rcParams.update({"font.size": 9, "lines.linewidth": 1.2})

    def save(figure, name):
        figure.tight_layout()
        # no version stamp, so a redrawn picture differs only when its curve does
        figure.savefig(os.path.join(folder, name), dpi=100, metadata={"Software": None})
        pyplot.close(figure)

    loop = curves["loop"]
    figure, (gain, phase) = pyplot.subplots(2, 1, figsize=(6.4, 4.6), sharex=True)
    gain.semilogx(loop["frequency"], loop["gain_db"], color="tab:blue")
    gain.axhline(0, color="grey", linewidth=0.8)
    gain.set_ylabel("loop gain (dB)")
    gain.grid(True, which="both", linewidth=0.3)
    phase.semilogx(loop["frequency"], loop["phase_deg"], color="tab:red")
    phase.axhline(-180, color="grey", linewidth=0.8)
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    phase.grid(True, which="both", linewidth=0.3)
    gain.set_title("Loop gain of the unity-gain buffer, 2 pF load, tt", fontsize=9)
    save(figure, "loop.png")

    output = curves["range"]
    figure, axes = pyplot.subplots(figsize=(6.4, 3.6))
    axes.plot(output["out_v"], output["gain_db"], color="tab:blue", marker=".", markersize=3)
    axes.axvline(limits["out_low"], color="grey", linestyle="--", linewidth=0.8)
    axes.axvline(limits["out_high"], color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("OUT (V)")
    axes.set_ylabel("open-loop gain at 1 Hz (dB)")
    axes.grid(True, linewidth=0.3)
    axes.set_title(f"Gain against output level at 3.3 V, tt, limits {limits['out_low']:g} V "
                   f"and {limits['out_high']:g} V dashed", fontsize=9)
    save(figure, "range.png")

    figure, (supply, current) = pyplot.subplots(2, 1, figsize=(6.4, 4.6), sharex=True)
    for key, ramp, colour in (("startup_1", "1 us ramp", "tab:blue"), ("startup_100", "100 us ramp", "tab:red")):
        start = curves[key]
        microseconds = [1e6 * time for time in start["time"]]
        supply.plot(microseconds, start["vdd_v"], color=colour, label=ramp)
        current.plot(microseconds, start["iref_ua"], color=colour, label=ramp)
    current.axhline(limits["startup"], color="grey", linestyle="--", linewidth=0.8)
    supply.set_ylabel("VDD (V)")
    supply.legend(loc="lower right")
    supply.grid(True, linewidth=0.3)
    current.set_ylabel("reference current (uA)")
    current.set_xlabel("time (us)")
    current.grid(True, linewidth=0.3)
    supply.set_title(f"Start-up at tt, the limit of the start-up rows {limits['startup']:g} uA dashed",
                     fontsize=9)
    save(figure, "startup.png")


def main():
    if len(sys.argv) != 4:
        fail("usage: datasheet_curves.py LIMITS RUN_SPEC_FOLDER OUT_FOLDER")
    limits_path, runs, folder = sys.argv[1:]
    limits = read_limits(limits_path)
    curves = {key: read_columns(os.path.join(runs, path), names) for key, (path, names) in CURVES.items()}
    os.makedirs(folder, exist_ok=True)
    draw(curves, limits, folder)
    check_sizes(folder, PICTURES)
    for name in PICTURES:
        print(f"wrote {os.path.join(folder, name)} ({os.path.getsize(os.path.join(folder, name))} bytes)")


if __name__ == "__main__":
    main()
