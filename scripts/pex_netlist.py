#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# pex_netlist.py    klayout-pex netlist in the schematic's net names
# ----------------------------------------------------------------------------

import argparse
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from wiring_cap import NetlistError, capacitor_farads, logical_lines, spice_value

DESCRIPTION = """\
Writes the netlist that klayout-pex extracted from a flattened copy of CELL
(scripts/pex_flatten.py) with the net names of the schematic, for signoff and
the benches.

klayout-pex names a net by its labels, several of them joined by '|', and an
unlabelled net $N. The flattened copy labels an inner net of a block instance
INSTANCE.NET, so a name resolves to a net of CELL, to INSTANCE.NET of one of
its blocks, or to an unlabelled net. INSTANCE.NET is written instance_net in
lower case, as signoff writes the inner nets of Magic's netlist, and $N is
written kpex_N. The subcircuit takes the ports of the schematic in its order,
and every hv or lv MOS gets pre_layout=0, so that its model adds no wiring of
its own to the extracted wiring.

The script fails on a missing or garbled netlist or schematic, a name that
resolves to no net of the schematic, a net that carries two names of the
schematic, a port of the schematic that no net carries, and a call of a
subcircuit, which the extraction of a hierarchical layout leaves."""

CMIM = "cap_cmim"

# models that take pre_layout, which is 1 unless given
MOS_MODELS = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"}


# ----------------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------------

class Subcircuit:
    def __init__(self, name, ports):
        self.name = name
        self.ports = ports
        self.nets = {port.lower(): port for port in ports}
        # (instance, nodes, model, multiplier) of every X line
        self.calls = []


def multiplier(words, where):
    for word in words:
        key, _, value = word.partition("=")
        if key.lower() == "m" and value:
            try:
                return spice_value(value)
            except ValueError:
                raise NetlistError(f"{where}: unparsed multiplier '{word}'")
    return 1.0


def read_schematic_file(path, cell):
    """The subcircuit CELL of a schematic SPICE file, which holds it alone."""
    found = None
    for number, line in logical_lines(path):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if found is not None:
                raise NetlistError(f"{path}:{number}: a second .subckt, {words[1] if len(words) > 1 else ''}")
            if len(words) < 2 or words[1].lower() != cell.lower():
                raise NetlistError(f"{path}:{number}: .subckt {words[1] if len(words) > 1 else ''} is not {cell}")
            found = Subcircuit(words[1], [word for word in words[2:] if "=" not in word])
            continue
        if keyword == ".ends":
            if found is None:
                raise NetlistError(f"{path}:{number}: .ends with no .subckt open")
            return found
        if found is None or keyword.startswith("."):
            continue
        positional = [word for word in words if "=" not in word]
        if keyword[0] != "x" or len(positional) < 3:
            raise NetlistError(f"{path}:{number}: unparsed schematic line '{line}'")
        found.calls.append((positional[0], positional[1:-1], positional[-1],
                            multiplier(words, f"{path}:{number}")))
        found.nets.update((node.lower(), node) for node in positional[1:-1])
    if found is None:
        raise NetlistError(f"{path} holds no .subckt {cell}")
    raise NetlistError(f"{path}: .subckt {cell} has no .ends, so the file is cut short")


def read_schematic(folder, cell):
    """CELL and every subcircuit of the project that it calls, by name, from folder/NAME.spice."""
    subcircuits = {}
    waiting = [cell]
    while waiting:
        name = waiting.pop()
        if name.lower() in subcircuits:
            continue
        subcircuit = read_schematic_file(os.path.join(folder, name + ".spice"), name)
        subcircuits[name.lower()] = subcircuit
        waiting.extend(model for _, _, model, _ in subcircuit.calls
                       if os.path.exists(os.path.join(folder, model + ".spice")))
    return subcircuits


def cmim_units(subcircuits, cell):
    """cap_cmim units of CELL with those of the subcircuits it calls."""
    units = 0.0
    for _, _, model, count in subcircuits[cell.lower()].calls:
        if model.lower() == CMIM:
            units += count
        elif model.lower() in subcircuits:
            units += count * cmim_units(subcircuits, model)
    return units


def blocks(subcircuits, cell):
    """Each call of a project subcircuit in CELL by instance name, as (instance, subcircuit, port binding)."""
    found = {}
    for instance, nodes, model, _ in subcircuits[cell.lower()].calls:
        if model.lower() in subcircuits:
            block = subcircuits[model.lower()]
            found[instance.lower()] = (instance, block, dict(zip((port.lower() for port in block.ports), nodes)))
    return found


# ----------------------------------------------------------------------------
# Names
# ----------------------------------------------------------------------------

class Names:
    """Resolves the net names of a kpex netlist of CELL to those of the schematic."""

    def __init__(self, subcircuits, cell):
        self.top = subcircuits[cell.lower()]
        self.blocks = blocks(subcircuits, cell)

    def hierarchical(self, name, where):
        instance, _, net = name.partition(".")
        if instance.lower() not in self.blocks:
            raise NetlistError(f"{where}: hierarchical name {name} maps to no instance of {self.top.name}")
        instance, block, binding = self.blocks[instance.lower()]
        if net.lower() not in block.nets:
            raise NetlistError(f"{where}: hierarchical name {name} maps to no net of {block.name}")
        if net.lower() in binding:
            return self.top.nets[binding[net.lower()].lower()]
        return f"{instance}.{block.nets[net.lower()]}"

    def resolve(self, node, where):
        """The schematic's name of a node: a net of CELL, INSTANCE.NET, or $N for an unlabelled net."""
        node = node.replace("\\$", "$")
        if re.fullmatch(r"\$\d+", node):
            return node
        names = set()
        for part in node.split("|"):
            if "." in part:
                names.add(self.hierarchical(part, where))
            elif part.lower() in self.top.nets:
                names.add(self.top.nets[part.lower()])
            else:
                raise NetlistError(f"{where}: label {part} names no net of {self.top.name}")
        top = sorted(name for name in names if "." not in name)
        if len(top) > 1 or (not top and len(names) > 1):
            raise NetlistError(f"{where}: one net of the layout carries the schematic's nets {', '.join(sorted(names))}")
        return top[0] if top else names.pop()


def flat_name(name):
    """A resolved name as written in a flat netlist."""
    if name.startswith("$"):
        return "kpex_" + name[1:]
    if "." in name:
        return name.replace(".", "_").lower()
    return name


# ----------------------------------------------------------------------------
# kpex netlist
# ----------------------------------------------------------------------------

class Extraction:
    def __init__(self):
        self.ports = []
        # (line, node, node, farads)
        self.capacitors = []
        # (line, words) of every device, nodes resolved later
        self.devices = []


def read_kpex(path, cell):
    """Ports, capacitors and devices of the subcircuit CELL in a klayout-pex netlist."""
    extraction, inside, found = Extraction(), False, False
    for number, line in logical_lines(path):
        words = line.split()
        keyword = words[0].lower()
        where = f"{path}:{number}"
        if keyword == ".subckt":
            if len(words) > 1 and words[1].lower() == cell.lower():
                if found:
                    raise NetlistError(f"{where}: .subckt {cell} defined again")
                inside, found = True, True
                extraction.ports = words[2:]
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or keyword.startswith("."):
            continue
        if keyword[0] == "c":
            farads = capacitor_farads(words, line, where)
            extraction.capacitors.append((where, words[1], words[2], farads))
        elif keyword[0] in "xr":
            extraction.devices.append((where, words))
        else:
            raise NetlistError(f"{where}: unparsed line '{line}'")
    if not found:
        raise NetlistError(f"{path} holds no .subckt {cell}")
    if inside:
        raise NetlistError(f"{path}: .subckt {cell} has no .ends, so the file is cut short")
    return extraction


def device_model(words):
    positional = [word for word in words if "=" not in word]
    return positional[-1], positional[1:-1]


def check_flat(extraction, subcircuits):
    """Fails on a call of a project subcircuit, which the flattened copy has none of."""
    for where, words in extraction.devices:
        model, _ = device_model(words)
        if model.lower() in subcircuits:
            raise NetlistError(f"{where}: {words[0]} calls subcircuit {model}, so the layout was not flattened")


def held_cmim_units(extraction):
    units = 0.0
    for where, words in extraction.devices:
        model, _ = device_model(words)
        if model.lower() == CMIM:
            units += multiplier(words, where)
    return units


# ----------------------------------------------------------------------------
# Sign-off netlist
# ----------------------------------------------------------------------------

def write_flat(extraction, names, subcircuits, cell, source, out):
    top = subcircuits[cell.lower()]
    resolved = {}

    def name_of(node, where):
        if node not in resolved:
            resolved[node] = flat_name(names.resolve(node, where))
        return resolved[node]

    for port in extraction.ports:
        name_of(port, f"{source}: port")
    carried = {name.lower() for name in resolved.values()}
    for port in top.ports:
        if port.lower() not in carried:
            raise NetlistError(f"{source}: port {port} of the schematic is on no net of the kpex netlist")

    lines = [f"* {cell}, extracted by klayout-pex 2.5D from a flattened copy of its layout",
             f"* written by scripts/pex_netlist.py from {source}",
             f".subckt {cell} {' '.join(top.ports)}"]
    for where, words in extraction.devices:
        model, nodes = device_model(words)
        renamed = [name_of(node, where) for node in nodes]
        parameters = [word for word in words if "=" in word]
        if model.lower() in MOS_MODELS and not any(word.lower().startswith("pre_layout=") for word in parameters):
            parameters.append("pre_layout=0")
        lines.append(" ".join([words[0].replace("$", "")] + renamed + [model] + parameters))
    for index, (where, first, second, farads) in enumerate(extraction.capacitors):
        lines.append(f"Ck{index} {name_of(first, where)} {name_of(second, where)} {farads:.6g}")
    lines.append(f".ends {cell}")
    out.write("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=DESCRIPTION, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("netlist", help="netlist that klayout-pex wrote")
    parser.add_argument("--cell", required=True, help="subcircuit to write")
    parser.add_argument("--schematic", required=True, help="folder of the schematic views, such as build/spice")
    arguments = parser.parse_args()

    try:
        subcircuits = read_schematic(arguments.schematic, arguments.cell)
        names = Names(subcircuits, arguments.cell)
        extraction = read_kpex(arguments.netlist, arguments.cell)
        check_flat(extraction, subcircuits)
        write_flat(extraction, names, subcircuits, arguments.cell, arguments.netlist, sys.stdout)
    except NetlistError as error:
        sys.stderr.write(f"pex_netlist: {error}\n")
        sys.exit(1)


if __name__ == "__main__":
    main()
