#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# klvs.py    kit KLayout LVS on the project's cells
# ----------------------------------------------------------------------------

import argparse
import concurrent.futures
import glob
import os
import re
import shutil
import signal
import subprocess
import sys
import time

# ----------------------------------------------------------------------------
# Kit and project paths
# ----------------------------------------------------------------------------

DEFAULT_PDK_ROOT = "/opt/pdk"
RUN_LVS          = "ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py"
REPOSITORY       = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS_DIR          = os.path.join(REPOSITORY, "build/gds")
CDL_DIR          = os.path.join(REPOSITORY, "build/cdl")
DEFAULT_OUT      = os.path.join(REPOSITORY, "build/klvs")
DEFAULT_TIMEOUT  = 600
SUMMARY_LINES    = 20
MATCH_SIGNATURE  = "Congratulations! Netlists match."


class CellFailure(Exception):
    pass


class ReportError(Exception):
    pass


# ----------------------------------------------------------------------------
# Report reader
# ----------------------------------------------------------------------------

class Node:
    def __init__(self, key, line):
        self.key = key
        self.line = line
        self.items = []

    def nodes(self, *keys):
        return [item for item in self.items if isinstance(item, Node) and item.key in keys]

    def words(self):
        return [item for item in self.items if isinstance(item, str)]

    def first(self, *keys):
        found = self.nodes(*keys)
        return found[0] if found else None

    def is_null(self):
        return self.key is None and not self.items


WORD = re.compile(r"[^\s,()'\"#]+")


def tokens(text):
    """Words, quoted strings and brackets of the lvsdb text, with line and end position."""
    position, line, end = 0, 1, len(text)
    while position < end:
        char = text[position]
        if char == "\n":
            line += 1
            position += 1
        elif char.isspace() or char == ",":
            position += 1
        elif char == "#":
            newline = text.find("\n", position)
            position = end if newline < 0 else newline
        elif char in "()":
            yield char, line, position
            position += 1
        elif char in "'\"":
            start_line = line
            value = []
            position += 1
            while True:
                if position >= end:
                    raise ReportError("line %d: quoted name not closed" % start_line)
                current = text[position]
                if current == "\\" and position + 1 < end:
                    value.append(text[position + 1])
                    position += 2
                    continue
                if current == char:
                    position += 1
                    break
                if current == "\n":
                    line += 1
                value.append(current)
                position += 1
            yield ("'", "".join(value)), start_line, position
        else:
            match = WORD.match(text, position)
            position = match.end()
            yield match.group(0), line, position


def parse(text):
    """Tree of the lvsdb text: a key right before a bracket is a Node, anything else a word."""
    root = Node("file", 1)
    stack = [root]
    pending, pending_end = None, -1
    for token, line, end in tokens(text):
        if token == "(":
            if pending is not None and pending_end == end:
                stack[-1].items.pop()
                node = Node(pending, line)
            else:
                node = Node(None, line)
            stack[-1].items.append(node)
            stack.append(node)
            pending = None
        elif token == ")":
            if len(stack) == 1:
                raise ReportError("line %d: closing bracket without an open one" % line)
            stack.pop()
            pending = None
        else:
            word = token[1] if isinstance(token, tuple) else token
            stack[-1].items.append(word)
            pending = None if isinstance(token, tuple) else word
            pending_end = end
    if len(stack) > 1:
        raise ReportError("file ends inside %d open brackets, the innermost opened on line %d"
                          % (len(stack) - 1, stack[-1].line))
    return root


def read_report(path):
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise ReportError(error.strerror)
    try:
        text = data.decode("utf-8")
    except UnicodeDecodeError as error:
        raise ReportError("not UTF-8 text at byte %d" % error.start)
    if not text.startswith("#%lvsdb-klayout"):
        raise ReportError("first line is not #%lvsdb-klayout")
    return parse(text)


# ----------------------------------------------------------------------------
# Netlists of the report
# ----------------------------------------------------------------------------

STATUS = {
    "1": "match",       "match":    "match",
    "W": "warning",     "warning":  "warning",
    "0": "mismatch",    "mismatch": "mismatch",
    "X": "nomatch",     "nomatch":  "nomatch",
    "S": "skipped",     "skipped":  "skipped",
}


def name_of(node):
    found = node.first("I", "name")
    return found.words()[0] if found and found.words() else None


class Circuit:
    """Names of the nets, pins and devices of one circuit, for the summary."""

    def __init__(self, node, abstracts):
        self.nets = {}
        self.pins = []
        self.devices = {}
        for net in node.nodes("N", "net"):
            number = net.words()[0]
            self.nets[number] = name_of(net) or "$" + number
        for pin in node.nodes("P", "pin"):
            words = pin.words()
            self.pins.append(name_of(pin) or self.nets.get(words[0], "$" + words[0]))
        for device in node.nodes("D", "device"):
            words = device.words()
            number, model = words[0], words[1] if len(words) > 1 else "?"
            model = abstracts.get(model, model)
            sizes = []
            for parameter in device.nodes("E", "param"):
                values = parameter.words()
                if len(values) == 2 and values[0] in ("W", "L"):
                    sizes.append("%s=%s" % (values[0], values[1]))
            label = name_of(device) or "$" + number
            self.devices[number] = " ".join([label, model] + sorted(sizes, reverse=True))

    def describe(self, kind, number):
        if number is None:
            return "(none)"
        if kind == "net":
            return self.nets.get(number, "$" + number)
        if kind == "pin":
            index = int(number) if number.isdigit() else -1
            return self.pins[index] if 0 <= index < len(self.pins) else "pin " + number
        if kind == "device":
            return self.devices.get(number, "$" + number)
        return number


def circuits(section):
    """Circuits of a netlist section, with layout device abstracts named by their class."""
    abstracts = {}
    for device in section.nodes("D", "device"):
        words = device.words()
        if len(words) >= 2:
            abstracts[words[0]] = words[1]
    found = {}
    for node in section.nodes("X", "circuit"):
        words = node.words()
        if not words:
            raise ReportError("line %d: circuit without a name" % node.line)
        found[words[0]] = (node, Circuit(node, abstracts))
    return found


def one_section(root, keys, title):
    found = root.nodes(*keys)
    if len(found) != 1:
        raise ReportError("%d %s sections, expected 1" % (len(found), title))
    return found[0]


def side(item, line):
    if isinstance(item, Node):
        if not item.is_null():
            raise ReportError("line %d: unexpected bracket in a pair" % line)
        return None
    return item


# ----------------------------------------------------------------------------
# Verdict
# ----------------------------------------------------------------------------

KINDS = {
    "N": "net",        "net":     "net",
    "P": "pin",        "pin":     "pin",
    "D": "device",     "device":  "device",
    "X": "subcircuit", "circuit": "subcircuit",
}


class Differences:
    """What the report finds unequal, grouped for a short summary."""

    ORDER = ("device", "subcircuit", "net", "pin")

    def __init__(self):
        self.pairs = {kind: [] for kind in self.ORDER}
        self.layout_only = {kind: [] for kind in self.ORDER}
        self.netlist_only = {kind: [] for kind in self.ORDER}
        self.other = []

    def __bool__(self):
        return bool(self.other) or any(
            self.pairs[kind] or self.layout_only[kind] or self.netlist_only[kind] for kind in self.ORDER)

    def lines(self):
        lines = []
        for kind in self.ORDER:
            for text in self.pairs[kind]:
                lines.append("%s differs: %s" % (kind, text))
            if self.layout_only[kind]:
                lines.append("%s only in the layout: %s" % (kind, ", ".join(self.layout_only[kind])))
            if self.netlist_only[kind]:
                lines.append("%s only in the netlist: %s" % (kind, ", ".join(self.netlist_only[kind])))
        return lines + self.other


def verdict(report, cell, ports, labels=()):
    """Differences that the report records between layout and netlist. A pin
    only in the layout is accepted where it is one of labels, nets named in
    the top cell without being ports, which the deck takes for pins."""
    root = read_report(report)
    layout = circuits(one_section(root, ("J", "layout"), "layout"))
    reference = circuits(one_section(root, ("H", "reference"), "reference"))
    xref = one_section(root, ("Z", "xref"), "xref")

    differences = Differences()
    top_seen = False
    for pair in xref.nodes("X", "circuit"):

        # circuit status and deck errors
        words = [side(item, pair.line) for item in pair.items if not isinstance(item, Node) or item.is_null()]
        if len(words) < 2:
            raise ReportError("line %d: circuit pair without two sides" % pair.line)
        layout_name, reference_name = words[0], words[1]
        status = STATUS.get(words[2]) if len(words) > 2 else "no status"
        if status is None:
            raise ReportError("line %d: unknown circuit status %s" % (pair.line, words[2]))
        if layout_name == cell and reference_name is not None and reference_name.upper() == cell.upper():
            top_seen = True
        if layout_name is None or reference_name is None or status != "match":
            differences.other.append("circuit %s <> %s: %s"
                                     % (layout_name or "(none)", reference_name or "(none)", status))

        for log in pair.nodes("L", "log"):
            for entry in log.nodes("M", "entry"):
                levels = entry.words()
                text = entry.first("B", "description")
                if levels and levels[0] in ("E", "error"):
                    message = text.words()[0] if text and text.words() else "(no text)"
                    differences.other.append("deck error: %s" % message)

        # nets, pins, devices and subcircuits
        left = layout.get(layout_name, (None, None))[1]
        right = reference.get(reference_name, (None, None))[1]
        inner = pair.first("Z", "xref")
        if inner is None:
            if status == "match":
                raise ReportError("line %d: matched circuit %s has no pairs" % (pair.line, layout_name))
            continue
        for item in inner.items:
            if not isinstance(item, Node):
                raise ReportError("line %d: stray word %s among the pairs" % (inner.line, item))
            kind = KINDS.get(item.key)
            if kind is None:
                continue
            values = [side(value, item.line) for value in item.items
                      if not isinstance(value, Node) or value.is_null()]
            if len(values) < 2:
                raise ReportError("line %d: %s pair without two sides" % (item.line, kind))
            status = STATUS.get(values[2]) if len(values) > 2 else "no status"
            if status is None:
                raise ReportError("line %d: unknown %s status %s" % (item.line, kind, values[2]))

            # ambiguous nets that the deck paired by topology carry a warning and still match
            accepted = status == "match" or (kind == "net" and status == "warning")
            if values[0] is not None and values[1] is not None and accepted:
                continue
            layout_text = left.describe(kind, values[0]) if left else values[0]
            reference_text = right.describe(kind, values[1]) if right else values[1]
            if values[0] is None:
                differences.netlist_only[kind].append(reference_text)
            elif values[1] is None:
                if kind == "pin" and layout_name == cell and layout_text in labels:
                    continue
                differences.layout_only[kind].append(layout_text)
            else:
                differences.pairs[kind].append("%s <> %s (%s)" % (layout_text, reference_text, status))

    if not top_seen:
        raise ReportError("no circuit pair %s in the xref section" % cell)

    # the deck purges a port whose net has no device and then passes the cell
    reference_top = next((entry[1] for name, entry in reference.items() if name.upper() == cell.upper()), None)
    pins = {pin.upper() for pin in reference_top.pins} if reference_top else set()
    for port in ports:
        if port.upper() not in pins:
            differences.other.append("port %s of the netlist is not compared, nothing connects to it" % port)
    return differences


# ----------------------------------------------------------------------------
# One cell
# ----------------------------------------------------------------------------

def statements(netlist):
    """Lines of a netlist with + continuation lines joined."""
    try:
        with open(netlist) as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise CellFailure("cannot read netlist %s: %s" % (netlist, error))
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def subckt_ports(netlist, cell):
    """Ports of the .SUBCKT named cell."""
    for statement in statements(netlist):
        fields = statement.split()
        if len(fields) >= 2 and fields[0].upper() == ".SUBCKT" and fields[1].upper() == cell.upper():
            return [field for field in fields[2:] if "=" not in field]
    raise CellFailure("netlist %s has no .SUBCKT %s" % (netlist, cell))


def whole_netlist(netlist, path):
    """The netlist followed by the netlists of the project cells that it
    calls, each from CELL.cdl beside it, written to path."""
    texts, defined, called = [], set(), []
    pending = [netlist]
    while pending:
        current = pending.pop(0)
        with open(current) as handle:
            texts.append(handle.read())
        for statement in statements(current):
            fields = statement.split()
            if not fields:
                continue
            if fields[0].upper() == ".SUBCKT" and len(fields) >= 2:
                defined.add(fields[1])
            elif fields[0][0] in "Xx":
                names = [field for field in fields[1:] if "=" not in field]
                if names:
                    called.append(names[-1])
        for name in called:
            if name in defined:
                continue
            below = os.path.join(os.path.dirname(netlist), name + ".cdl")
            if not os.path.isfile(below):
                raise CellFailure("netlist %s calls %s, which has no netlist %s" % (current, name, below))
            pending.append(below)
            defined.add(name)
    with open(path, "w") as handle:
        handle.write("\n".join(texts))
    return path


def run_cell(cell, layout, netlist, out, run_lvs, timeout, labels=()):
    if not os.path.isfile(layout):
        raise CellFailure("no layout %s" % layout)
    if not os.path.isfile(netlist):
        raise CellFailure("no netlist %s" % netlist)
    if not os.path.isfile(run_lvs):
        raise CellFailure("no run_lvs.py at %s" % run_lvs)
    ports = subckt_ports(netlist, cell)

    # old run removed first, as its report would pass for this one
    run_dir = os.path.join(out, cell)
    shutil.rmtree(run_dir, ignore_errors=True)
    scratch = os.path.join(run_dir, "tmp")
    os.makedirs(scratch)
    netlist = whole_netlist(netlist, os.path.join(run_dir, cell + ".whole.cdl"))

    python = os.environ.get("PYTHON_EXE") or "python3"
    command = [
        python, run_lvs,
        "--layout=" + os.path.abspath(layout),
        "--netlist=" + os.path.abspath(netlist),
        "--topcell=" + cell,
        "--run_mode=deep",
        "--run_dir=" + os.path.abspath(run_dir),
    ]

    # run in a process group, killed whole on time-out
    environment = dict(os.environ, TMPDIR=os.path.abspath(scratch))
    console = os.path.join(run_dir, "run_lvs.out")
    start = time.monotonic()
    with open(console, "w") as output:
        try:
            process = subprocess.Popen(command, cwd=run_dir, env=environment, stdout=output,
                                       stderr=subprocess.STDOUT, start_new_session=True)
        except OSError as error:
            raise CellFailure("cannot start %s: %s" % (python, error.strerror))
        try:
            status = process.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise CellFailure("run_lvs.py timed out after %d s, see %s" % (timeout, console))
    seconds = time.monotonic() - start
    shutil.rmtree(scratch, ignore_errors=True)
    with open(os.path.join(run_dir, "seconds"), "w") as handle:
        handle.write("%.1f\n" % seconds)

    if status != 0:
        raise CellFailure("run_lvs.py exited with %d, see %s%s" % (status, console, tail(console)))

    # report and log, named by run_lvs.py after the layout file
    base = os.path.basename(layout).split(".")[0]
    report = os.path.join(run_dir, base + ".lvsdb")
    log = os.path.join(run_dir, base + ".log")
    if not os.path.isfile(report):
        raise CellFailure("run_lvs.py wrote no report %s%s" % (report, tail(console)))
    differences = judge(report, cell, ports, labels)

    # deck log as a second witness of a match
    try:
        with open(log, errors="replace") as handle:
            confirmed = MATCH_SIGNATURE in handle.read()
    except OSError:
        raise CellFailure("no deck log %s" % log)
    if not differences and not confirmed:
        raise CellFailure("report %s matches but the deck log %s does not say so" % (report, log))
    return differences


def judge(report, cell, ports, labels=()):
    try:
        return verdict(report, cell, ports, labels)
    except ReportError as error:
        raise CellFailure("report %s cannot be read: %s" % (report, error))


def tail(path, count=15):
    """Last lines of a run's console output, indented under the failure line."""
    try:
        with open(path, errors="replace") as handle:
            lines = handle.read().splitlines()
    except OSError:
        return ""
    return "".join("\n    " + line for line in lines[-count:])


def outcome(cell, differences):
    if not differences:
        return True, "klvs %s: match" % cell
    lines = differences.lines()
    shown = ["  " + line for line in lines[:SUMMARY_LINES]]
    if len(lines) > SUMMARY_LINES:
        shown.append("  ... and %d more" % (len(lines) - SUMMARY_LINES))
    return False, "\n".join(["klvs %s: mismatch" % cell] + shown)


def check(cell, arguments, run_lvs):
    layout = arguments.layout or os.path.join(GDS_DIR, cell + ".gds")
    netlist = arguments.netlist or os.path.join(CDL_DIR, cell + ".cdl")
    try:
        if arguments.report_only:
            differences = judge(arguments.report_only, cell, subckt_ports(netlist, cell), arguments.label)
        else:
            differences = run_cell(cell, layout, netlist, arguments.out, run_lvs, arguments.timeout,
                                   arguments.label)
    except CellFailure as failure:
        return False, "klvs %s: failed, %s" % (cell, failure)
    except Exception as error:
        return False, "klvs %s: failed, %s: %s" % (cell, type(error).__name__, error)
    return outcome(cell, differences)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Run the kit's KLayout LVS deck on MULTA cells.")
    parser.add_argument("cells", nargs="*", help="cell names")
    parser.add_argument("--all", action="store_true", help="every build/gds/prim_*.gds")
    parser.add_argument("--layout", help="layout of the one cell, instead of build/gds/CELL.gds")
    parser.add_argument("--netlist", help="netlist of the one cell, instead of build/cdl/CELL.cdl")
    parser.add_argument("--out", default=DEFAULT_OUT, help="folder of the run folders")
    parser.add_argument("--report-only", metavar="PATH", help="judge this lvsdb for the one cell, without a run")
    parser.add_argument("--timeout", type=int, default=DEFAULT_TIMEOUT, help="seconds for one run")
    parser.add_argument("--label", action="append", default=[], metavar="NET",
                        help="a net named in the top cell without being a port, which the deck takes for a pin")
    parser.add_argument("-j", "--jobs", type=int, default=1, help="cells run side by side")
    arguments = parser.parse_args()

    cells = list(arguments.cells)
    if arguments.all:
        built = sorted(os.path.basename(path)[:-len(".gds")]
                       for path in glob.glob(os.path.join(GDS_DIR, "prim_*.gds")))
        if not built:
            print("klvs: no %s/prim_*.gds, run make first" % GDS_DIR, file=sys.stderr)
            return 1
        cells = list(dict.fromkeys(cells + built))
    if not cells:
        parser.error("name a cell or give --all")
    if (arguments.layout or arguments.netlist or arguments.report_only) and len(cells) != 1:
        parser.error("--layout, --netlist and --report-only take exactly one cell")
    if arguments.jobs < 1 or arguments.timeout < 1:
        parser.error("--jobs and --timeout must be positive")

    run_lvs = os.path.join(os.environ.get("PDK_ROOT") or DEFAULT_PDK_ROOT, RUN_LVS)
    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        results = list(pool.map(lambda cell: check(cell, arguments, run_lvs), cells))

    failed = 0
    for passed, text in results:
        print(text, file=sys.stdout if passed else sys.stderr)
        failed += not passed
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
