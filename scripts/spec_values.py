# ----------------------------------------------------------------------------
# spec_values.py    figures of a signoff run's values.csv
# ----------------------------------------------------------------------------

import csv
import re

CORNERS = ["tt", "ss_hot_low", "ss_cold", "ff_cold_high", "ff_hot_high", "sf", "fs"]


def read_rows(folder, fail, wanted=None):
    """(row, corner, value, unit, netlist) of every line of FOLDER/values.csv,
    or of the lines of the rows named in wanted."""
    path = f"{folder}/values.csv"
    try:
        with open(path, newline="") as handle:
            lines = list(csv.DictReader(handle))
    except OSError as error:
        fail(f"no values from the run in {folder}: {error.strerror}")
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
