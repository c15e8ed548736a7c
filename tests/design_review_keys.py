#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# design_review_keys.py    review table states against signoff/pending
# ----------------------------------------------------------------------------

import re
import sys

KEY         = r"[a-z][a-z0-9_]*:[a-z0-9_]+:[a-z0-9_]+"
KEY_LIST    = re.compile(r"``(%s)``(?:, ``(%s)``)*" % (KEY, KEY))
KEY_ONLY    = re.compile(KEY)
ID          = re.compile(r"([A-Z]+)([0-9]+)")
ROW_INDENT  = 3
CELL_INDENT = 5

COVERED     = "Covered"
OPEN_STATES = ("Partly covered", "Not built")
LAST_COLUMN = "Pending rows"


class TableError(Exception):
    pass


def list_tables(path):
    """Cells of every list-table of an RST file, each table header first."""
    with open(path, encoding="utf-8") as handle:
        lines = handle.read().splitlines()
    tables = []
    rows = None
    for number, line in enumerate(lines, 1):
        content = line.strip()
        indent = len(line) - len(line.lstrip())
        if content == ".. list-table::":
            rows = []
            tables.append((number, rows))
            continue
        if not content:
            continue
        if rows is not None and indent < ROW_INDENT:
            rows = None
        if rows is None:
            # a row or cell marker that a misplaced line cut off from its table
            if content.startswith("* -") or (indent >= ROW_INDENT and content.startswith("-")):
                raise TableError("%s line %d is not read as part of a list-table: %r" % (path, number, line))
            continue
        if not rows and indent == ROW_INDENT and content.startswith(":"):
            continue
        if indent == ROW_INDENT and (content == "* -" or content.startswith("* - ")):
            rows.append([content[3:].strip()])
        elif rows and indent == CELL_INDENT and (content == "-" or content.startswith("- ")):
            rows[-1].append(content[1:].strip())
        elif rows and indent > CELL_INDENT:
            rows[-1][-1] = (rows[-1][-1] + " " + content).strip()
        else:
            raise TableError("%s line %d is not read as part of a list-table: %r" % (path, number, line))
    return tables


def pending_keys(path):
    keys = set()
    with open(path, encoding="utf-8") as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            key = line.split()[0]
            if not KEY_ONLY.fullmatch(key):
                raise TableError("%s line %d does not begin with a key: %r" % (path, number, line.rstrip("\n")))
            keys.add(key)
    return keys


def named_keys(cell, row_id):
    if not cell:
        return []
    if not KEY_LIST.fullmatch(cell):
        raise TableError("%s: last column is not a list of keys in double backquotes: %r" % (row_id, cell))
    return re.findall(KEY, cell)


def state_of(cell, row_id):
    if cell == COVERED:
        return COVERED
    for state in OPEN_STATES:
        if cell == state or cell.startswith(state + ", "):
            return state
    raise TableError("%s: state %r is none of %s" % (row_id, cell, ", ".join((COVERED,) + OPEN_STATES)))


def check(document, pending):
    """Problems of the findings tables of `document` against the keys of `pending`."""
    tables = list_tables(document)
    keys = pending_keys(pending)
    if not tables:
        raise TableError("%s holds no list-table" % document)

    problems = []
    seen = set()
    rows_read = named = 0
    for start, rows in tables:
        if not rows:
            raise TableError("%s: the list-table of line %d has no rows" % (document, start))
        header = rows[0]
        if header[0] != "Id" or "State" not in header or header[-1] != LAST_COLUMN:
            raise TableError("%s: the list-table of line %d has no Id, State and %s columns: %r"
                             % (document, start, LAST_COLUMN, header))
        state_column = header.index("State")

        previous = None
        for row in rows[1:]:
            row_id = row[0]
            if len(row) != len(header):
                raise TableError("%s: %d cells against %d in the header of line %d"
                                 % (row_id, len(row), len(header), start))
            found = ID.fullmatch(row_id)
            if not found:
                raise TableError("%s: Id is not read" % row_id)
            if row_id in seen:
                problems.append("%s stands twice" % row_id)
            seen.add(row_id)
            order = (found.group(1), int(found.group(2)))
            if previous and (order[0] != previous[0] or order[1] <= previous[1]):
                problems.append("%s stands after %s%d" % (row_id, previous[0], previous[1]))
            previous = order

            rows_read += 1
            try:
                state = state_of(row[state_column], row_id)
                row_keys = named_keys(row[-1], row_id)
            except TableError as error:
                problems.append(str(error))
                continue
            named += len(row_keys)
            if state == COVERED:
                for key in row_keys:
                    problems.append("%s is Covered but names %s" % (row_id, key))
                continue
            if not row_keys:
                problems.append("%s is %s but names no pending key" % (row_id, state))
            for key in row_keys:
                if key not in keys:
                    problems.append("%s names %s, which is not in %s" % (row_id, key, pending))
    return problems, rows_read, named


def main(argv):
    if len(argv) != 3:
        print("usage: design_review_keys.py DOCUMENT PENDING", file=sys.stderr)
        return 2
    try:
        problems, rows, named = check(argv[1], argv[2])
    except (OSError, UnicodeDecodeError, TableError) as error:
        print("design review: %s" % error, file=sys.stderr)
        return 1
    for problem in problems:
        print("design review: %s" % problem, file=sys.stderr)
    if problems:
        return 1
    print("design review: %d rows, %d pending keys named, each in %s" % (rows, named, argv[2]))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
