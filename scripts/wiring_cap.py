#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# wiring_cap.py    wiring capacitance of named nets in an extracted netlist
# ----------------------------------------------------------------------------

import argparse
import os
import re
import sys

DEFAULT_NETS = ["N1", "N2", "CZ", "OUT"]

DESCRIPTION = """\
Prints, for each named net of the subcircuit CELL in NETLIST, the sum of the
capacitor elements (C lines) that have a terminal on the net, in fF, as
'wiring_<net>_ff = value' with the net's name in lower case.

A capacitor between two named nets counts in the sum of both, as each of them
charges it. A capacitor with both terminals on one net counts once. With
parasitics = "rc" a net is split into pieces, and every node NET__* counts as
part of NET. Net names match without regard to case, as in SPICE, because
signoff writes labelled inner nets in lower case.

Device capacitance is not counted: MOS junctions and gates, and the cap_cmim
units, which Magic writes as X lines. A value is a number with an optional
scale suffix (t g meg k m u n p f a), such as 1.2f or 3e-15.

The script fails on a missing file, a file that is not text, a missing
subcircuit, a subcircuit defined twice, nested in another or without its
.ends, an .ends with no open subcircuit or naming another one, a net that the
subcircuit does not hold, and a C line or value that it
cannot read or that is negative."""

SCALES = {
    "t":   1e12,
    "g":   1e9,
    "meg": 1e6,
    "k":   1e3,
    "m":   1e-3,
    "u":   1e-6,
    "n":   1e-9,
    "p":   1e-12,
    "f":   1e-15,
    "a":   1e-18,
}

VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?", re.IGNORECASE)

# nodes of the element kinds that the netlist may hold, by first letter
NODE_COUNTS = {"c": 2, "r": 2, "l": 2, "d": 2, "v": 2, "i": 2, "m": 4, "q": 3}


class NetlistError(Exception):
    pass


# ----------------------------------------------------------------------------
# Netlist reader
# ----------------------------------------------------------------------------

def spice_value(text):
    match = VALUE.fullmatch(text)
    if not match:
        raise ValueError(text)
    scale = SCALES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def capacitor_farads(words, line, where):
    """Value of a capacitor line 'cname a b value', which must not be negative."""
    if len(words) != 4:
        raise NetlistError(f"{where}: unparsed capacitor line '{line}'")
    try:
        farads = spice_value(words[3])
    except ValueError:
        raise NetlistError(f"{where}: unparsed capacitor value '{words[3]}'")
    if farads < 0:
        raise NetlistError(f"{where}: negative capacitor value '{words[3]}'")
    return farads


def text_lines(data, path):
    """Lines of a netlist file, which must be text."""
    nul = data.find(b"\0")
    if nul >= 0:
        raise NetlistError(f"{path} is not a text netlist: byte {nul} is NUL")
    try:
        return data.decode("utf-8").splitlines()
    except UnicodeDecodeError as error:
        raise NetlistError(f"{path} is not a text netlist: byte {error.start} is not UTF-8")


def logical_lines(path):
    """Lines of the file with continuations joined and comments dropped, and the first line number of each."""
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}")
    physical = text_lines(data, path)

    lines = []
    for number, line in enumerate(physical, start=1):
        line = re.split(r"\s\$|;", line, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}:{number}: continuation line with no line before it")
            lines[-1][1] += " " + line[1:].strip()
        else:
            lines.append([number, line])
    return lines


def read_subcircuit(path, cell):
    """Capacitors as (line, node, node, farads), and every node of the subcircuit CELL."""
    capacitors, nodes = [], set()
    inside, found, names = False, None, []
    # the subcircuit open at this line, any name, with its line
    open_name, opened = None, None

    for number, line in logical_lines(path):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"{path}:{number}: .subckt with no name")
            if open_name is not None:
                raise NetlistError(f"{path}:{number}: .subckt {words[1]} inside .subckt {open_name} "
                                   f"of line {opened}, which has no .ends before it")
            names.append(words[1])
            open_name, opened = words[1], number
            if words[1].lower() == cell.lower():
                if found is not None:
                    raise NetlistError(f"{path}:{number}: .subckt {cell} defined again, first at line {found}")
                inside, found = True, number
                nodes.update(word.lower() for word in words[2:] if "=" not in word)
            continue
        if keyword == ".ends":
            if open_name is None:
                raise NetlistError(f"{path}:{number}: .ends with no .subckt open")
            if len(words) > 1 and words[1].lower() != open_name.lower():
                raise NetlistError(f"{path}:{number}: .ends {words[1]} closes .subckt {open_name} of line {opened}")
            inside, open_name = False, None
            continue
        if not inside or keyword.startswith("."):
            continue

        positional = [word for word in words[1:] if "=" not in word]
        kind = keyword[0]
        if kind == "c":
            farads = capacitor_farads(words, line, f"{path}:{number}")
            capacitors.append((number, words[1].lower(), words[2].lower(), farads))
            nodes.update((words[1].lower(), words[2].lower()))
        elif kind == "x":
            nodes.update(word.lower() for word in positional[:-1])
        elif kind in NODE_COUNTS:
            nodes.update(word.lower() for word in positional[:NODE_COUNTS[kind]])

    if found is None:
        held = ", ".join(names) if names else "none"
        raise NetlistError(f"{path} holds no .subckt {cell}; its subcircuits: {held}")
    if inside:
        raise NetlistError(f"{path}: .subckt {cell} of line {found} has no .ends, so the file is cut short")
    return capacitors, nodes


# ----------------------------------------------------------------------------
# Sums
# ----------------------------------------------------------------------------

def on_net(node, net):
    return node == net or node.startswith(net + "__")


def wiring_ff(capacitors, nodes, net, cell):
    key = net.lower()
    if not any(on_net(node, key) for node in nodes):
        raise NetlistError(f"the subcircuit {cell} holds no net {net}")
    farads = sum(value for _, first, second, value in capacitors
                 if on_net(first, key) or on_net(second, key))
    return farads * 1e15


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description=DESCRIPTION, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("netlist", help="extracted netlist, such as build/extracted/multa_ota.spice")
    parser.add_argument("nets", nargs="*", default=DEFAULT_NETS,
                        help="nets to sum (default: " + " ".join(DEFAULT_NETS) + ")")
    parser.add_argument("--cell", help="subcircuit to read (default: the file's name without .spice)")
    arguments = parser.parse_intermixed_args()
    cell = arguments.cell or os.path.splitext(os.path.basename(arguments.netlist))[0]

    try:
        capacitors, nodes = read_subcircuit(arguments.netlist, cell)
        sums = [(net, wiring_ff(capacitors, nodes, net, cell)) for net in arguments.nets]
    except NetlistError as error:
        sys.stderr.write(f"wiring_cap: {error}\n")
        sys.exit(1)

    for net, femtofarads in sums:
        print(f"wiring_{net.lower()}_ff = {femtofarads:.4f}")


if __name__ == "__main__":
    main()
