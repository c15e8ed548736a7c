# ----------------------------------------------------------------------------
# va_records.py    recorded bench runs of multa_ota and its model
# ----------------------------------------------------------------------------

import math
import re

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# corners and figures of the loop runs that the extraction reports compare
LOOP_CORNERS = ["tt", "ss_hot_low"]

LOOP_FIGURES = [
    ("dc_gain_db", "DC loop gain",         "dB"),
    ("ugf_mhz",    "unity-gain frequency", "MHz"),
    ("pm_deg",     "phase margin",         "deg"),
]

# closing lines of signoff sim on the extracted netlists and of scripts/va_bench.py
EXTRACTED = "Not a sign-off. Extracted netlists; runs in "
MODEL     = "Verilog-A model "


def read_record(path, fail):
    """Commands (lines that begin with '$ ') and the other lines of a record."""
    try:
        with open(path, encoding="utf-8") as handle:
            lines = [line.rstrip("\n") for line in handle if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        fail(f"cannot read {path}: {error}")
    commands = [line[2:] for line in lines if line.startswith("$ ")]
    if not commands:
        fail(f"{path} names no command")
    return commands, [line for line in lines if not line.startswith("$ ")]


def read_commit(path, fail):
    """The commit that a record names on its first line, and the lines after it."""
    _, lines = read_record(path, fail)
    if not lines or not re.fullmatch(r"[0-9a-f]{7,40}", lines[0]):
        fail(f"{path} gives no commit")
    return lines[0], lines[1:]


def corner_figures(path, corner, text, fail):
    """Figures as text by name from the 'name=value, name=value' of a corner's line."""
    pairs = re.findall(rf"(\w+)=({NUMBER})(?:, |$)", text)
    if ", ".join(f"{name}={value}" for name, value in pairs) != text:
        fail(f"{path}: the run at {corner} gave no figures: '{text}'")
    return dict(pairs)


def figure_pairs(text):
    """Pairs of 'name=value, name=value', or None where the text is not only that."""
    pairs = re.findall(rf"(\w+)=({NUMBER})(?:, |$)", text)
    if not pairs or ", ".join(f"{name}={value}" for name, value in pairs) != text:
        return None
    names = [name for name, _ in pairs]
    if len(set(names)) != len(names):
        return None
    values = {name: float(value) for name, value in pairs}
    if not all(math.isfinite(value) for value in values.values()):
        return None
    return values


def read_runs(path, closing, fail, corner="tt"):
    """Figures by bench at CORNER of a recorded run, with its commands and the
    closing line, which must begin with CLOSING. Any other line fails."""
    commands, lines = read_record(path, fail)
    figures, last = {}, None
    for line in lines:
        match = re.fullmatch(r"(\w+) (\w+): (.*)", line)
        if match and last is None:
            bench, where, text = match.groups()
            values = figure_pairs(text)
            if values is None:
                fail(f"{path}: the run of {bench} at {where} gave no figures: '{text}'")
            if where != corner:
                fail(f"{path}: the run of {bench} is at {where}, not {corner}")
            if bench in figures:
                fail(f"{path}: {bench} is recorded twice")
            figures[bench] = values
        elif line.startswith(closing) and last is None:
            last = line
        elif line.startswith(("Not a sign-off. ", MODEL)):
            fail(f"{path} closes with '{line}', not '{closing}...'")
        else:
            fail(f"{path}: unread line '{line}'")
    if last is None:
        fail(f"{path} has no closing line '{closing}...'")
    return {"commands": commands, "figures": figures, "closing": last}


def figure(runs, bench, name, path, fail):
    if bench not in runs["figures"]:
        fail(f"{path} holds no run of {bench}")
    if name not in runs["figures"][bench]:
        fail(f"{path} holds no {name} from {bench}")
    return runs["figures"][bench][name]
