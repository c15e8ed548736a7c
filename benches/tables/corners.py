#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# corners.py    corners of a limits file for the table runs
# ----------------------------------------------------------------------------

import sys
import tomllib


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: corners.py LIMITS_FILE")
    path = sys.argv[1]
    try:
        with open(path, "rb") as handle:
            limits = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"FAIL: {path}: {error}")

    corners = limits.get("corner", [])
    if not corners:
        sys.exit(f"FAIL: {path} has no [[corner]]")
    for corner in corners:
        try:
            name, process, temp = corner["name"], corner["process"], corner["temp"]
        except KeyError as key:
            sys.exit(f"FAIL: a corner of {path} has no {key}")
        print(name, process, temp)


main()
