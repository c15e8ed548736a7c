# ----------------------------------------------------------------------------
# spec_values.py    limits files and the figures of a signoff run
# ----------------------------------------------------------------------------

import csv
import re
import tomllib

CORNERS = ["tt", "ss_hot_low", "ss_cold", "ff_cold_high", "ff_hot_high", "sf", "fs"]

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


# ----------------------------------------------------------------------------
# Limits files
# ----------------------------------------------------------------------------

def load_toml(path, fail):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        fail(f"cannot read {path}: {error}")


def single_bound(spec, path, fail):
    """The one bound that the row gives, min or max."""
    if ("min" in spec) == ("max" in spec):
        fail(f"row {spec.get('name')} of {path} has no single bound")
    return "min" if "min" in spec else "max"


# ----------------------------------------------------------------------------
# Values of a run
# ----------------------------------------------------------------------------

def value_lines(folder, fail, name="values.csv"):
    """Path of FOLDER/NAME and its lines as dictionaries by column."""
    path = f"{folder}/{name}"
    try:
        with open(path, newline="") as handle:
            return path, list(csv.DictReader(handle))
    except OSError as error:
        fail(f"no values from the run in {folder}: {error.strerror}")
    except csv.Error as error:
        fail(f"{path} is no CSV: {error}")


def read_rows(folder, fail, wanted=None):
    """(row, corner, value, unit, netlist) of every line of FOLDER/values.csv,
    or of the lines of the rows named in wanted."""
    path, lines = value_lines(folder, fail)
    rows = []
    for line in lines:
        if set(line) != {"row", "where", "value", "unit", "netlist"}:
            fail(f"{path} has columns {sorted(line)}")
        if wanted is not None and line["row"] not in wanted:
            continue
        try:
            number = float(line["value"])
        except ValueError:
            fail(f"{path} holds the value '{line['value']}' for {line['row']}")
        corner = re.split(r"[ ,]", line["where"])[0]
        if corner not in CORNERS:
            fail(f"{path} names no known corner in '{line['where']}'")
        rows.append((line["row"], corner, number, line["unit"], line["netlist"]))
    if not rows:
        fail(f"{path} holds no value")
    return rows


def log_figure(lines, name, log, fail):
    """The one value printed as 'name = number' among the lines of a run's log."""
    found = [line for line in lines if re.match(rf"^\s*{name}\s*=", line)]
    if len(found) != 1:
        fail(f"{log} prints {name} {len(found)} times, not once")
    match = re.fullmatch(rf"\s*{name}\s*=\s*({NUMBER})\s*", found[0])
    if not match:
        fail(f"{log} has the unreadable line '{found[0]}'")
    return float(match.group(1))
