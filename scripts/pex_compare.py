#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# pex_compare.py    wiring capacitance of klayout-pex against Magic
# ----------------------------------------------------------------------------

import argparse
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from pex_netlist import (NetlistError, Names, blocks, check_flat, cmim_units, held_cmim_units, read_kpex,
                         read_schematic)
from wiring_cap import read_subcircuit, wiring_ff

DEFAULT_NETS = ["N1", "N2", "CZ", "OUT"]

DESCRIPTION = """\
Sets the wiring capacitance of nets of the block multa_ota in the netlist that
klayout-pex extracted from a flattened copy of CELL beside that of Magic's
netlist of CELL, net by net and in total, in fF.

The kpex netlist is refused before any comparison when it holds fewer
cap_cmim units than the schematic of CELL, since the 2.5D engine then writes
the Miller capacitor as a wire. Its names are resolved as scripts/pex_netlist.py
resolves them, and a hierarchical name that maps to no net of the schematic
fails. Inside CELL, an inner net NET of the block instance INSTANCE is
INSTANCE.NET in the kpex netlist and instance_net in Magic's, and a port of
the block is the net of CELL that it is bound to.

The wiring capacitance of a net is the sum of the capacitors (C lines) with a
terminal on it. Device capacitance, of the MOS and the cap_cmim units, which
both netlists write as X lines, is not counted. The total is the sum of every
capacitor of the netlist.

The nets are judged by the ratio kpex/Magic. The worst net is the one whose
ratio lies furthest from 1, by its logarithm, and the script fails when it
lies beyond the factor (default 2) either way. The total is printed and not
judged."""


# ----------------------------------------------------------------------------
# Names of the block's nets
# ----------------------------------------------------------------------------

def net_names(subcircuits, cell, block_name, nets):
    """For each net of the block, its name in the kpex netlist and in Magic's."""
    if block_name.lower() == cell.lower():
        block = subcircuits[cell.lower()]
        instance, binding = None, {}
    else:
        found = [(instance, binding) for instance, block, binding in blocks(subcircuits, cell).values()
                 if block.name.lower() == block_name.lower()]
        if len(found) != 1:
            raise NetlistError(f"the schematic of {cell} places {block_name} {len(found)} times, not once")
        instance, binding = found[0]
        block = subcircuits[block_name.lower()]

    names = []
    for net in nets:
        if net.lower() not in block.nets:
            raise NetlistError(f"the schematic of {block.name} holds no net {net}")
        if instance is None:
            names.append((net, net, net))
        elif net.lower() in binding:
            names.append((net, binding[net.lower()], binding[net.lower()]))
        else:
            hierarchical = f"{instance}.{block.nets[net.lower()]}"
            names.append((net, hierarchical, hierarchical.replace(".", "_")))
    return names


# ----------------------------------------------------------------------------
# Sums
# ----------------------------------------------------------------------------

def kpex_sums(extraction, names_resolver, wanted):
    """Wiring capacitance in fF of each wanted kpex name, and of the whole netlist."""
    sums = {name.lower(): 0.0 for name in wanted}
    seen = set()
    total = 0.0
    for where, first, second, farads in extraction.capacitors:
        ends = {names_resolver.resolve(first, where).lower(), names_resolver.resolve(second, where).lower()}
        seen.update(ends)
        total += farads
        for end in ends:
            if end in sums:
                sums[end] += farads
    for name in wanted:
        if name.lower() not in seen:
            raise NetlistError(f"the kpex netlist holds no capacitor on net {name}")
    return {name: farads * 1e15 for name, farads in sums.items()}, total * 1e15


def distance(ratio):
    """How far a ratio lies from 1, either way."""
    return abs(math.log(ratio)) if ratio > 0 else math.inf


def ratio_of(net, magic, kpex):
    if magic <= 0:
        raise NetlistError(f"Magic's netlist gives net {net} no wiring capacitance, so no ratio")
    return kpex / magic


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description=DESCRIPTION, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("kpex", help="netlist that klayout-pex wrote, such as build/pex/multa_afe/kpex.spice")
    parser.add_argument("magic", help="Magic's netlist, such as build/extracted/multa_afe.spice")
    parser.add_argument("nets", nargs="*", default=DEFAULT_NETS,
                        help="nets of the block to compare (default: " + " ".join(DEFAULT_NETS) + ")")
    parser.add_argument("--cell", required=True, help="extracted cell, such as multa_afe")
    parser.add_argument("--block", default="multa_ota", help="cell that holds the nets (default: multa_ota)")
    parser.add_argument("--schematic", required=True, help="folder of the SPICE views, such as build/spice")
    parser.add_argument("--factor", type=float, default=2.0, help="largest ratio either way (default: 2)")
    arguments = parser.parse_intermixed_args()
    if arguments.factor <= 1:
        parser.error("--factor must exceed 1")

    try:
        subcircuits = read_schematic(arguments.schematic, arguments.cell)
        extraction = read_kpex(arguments.kpex, arguments.cell)
        check_flat(extraction, subcircuits)
        wanted_units = cmim_units(subcircuits, arguments.cell)
        held_units = held_cmim_units(extraction)
        if held_units < wanted_units:
            raise NetlistError(f"{arguments.kpex} holds {held_units:g} cap_cmim units and the schematic of "
                               f"{arguments.cell} {wanted_units:g}, so the extraction took the missing ones for "
                               f"wiring; it is refused before any comparison")

        names = net_names(subcircuits, arguments.cell, arguments.block, arguments.nets)
        resolver = Names(subcircuits, arguments.cell)
        kpex, kpex_total = kpex_sums(extraction, resolver, [kpex_name for _, kpex_name, _ in names])

        capacitors, nodes = read_subcircuit(arguments.magic, arguments.cell)
        rows = []
        for net, kpex_name, magic_name in names:
            magic = wiring_ff(capacitors, nodes, magic_name, arguments.cell)
            rows.append((net, magic, kpex[kpex_name.lower()], ratio_of(net, magic, kpex[kpex_name.lower()])))
        magic_total = sum(farads for _, _, _, farads in capacitors) * 1e15
        total_ratio = ratio_of("total", magic_total, kpex_total)
    except NetlistError as error:
        sys.stderr.write(f"pex_compare: {error}\n")
        sys.exit(1)

    print(f"{'net':<8}{'magic_ff':>12}{'kpex_ff':>12}{'kpex/magic':>12}")
    for net, magic, kpex_value, ratio in rows:
        print(f"{net:<8}{magic:>12.4f}{kpex_value:>12.4f}{ratio:>12.3f}")
    print(f"{'total':<8}{magic_total:>12.4f}{kpex_total:>12.4f}{total_ratio:>12.3f}")

    net, _, _, ratio = max(rows, key=lambda row: distance(row[3]))
    if distance(ratio) > math.log(arguments.factor):
        print(f"worst: {net}, kpex/magic {ratio:.3f}, beyond a factor of {arguments.factor:g}")
        sys.stderr.write(f"pex_compare: net {net} of {arguments.cell}: kpex/magic {ratio:.3f}, "
                         f"beyond a factor of {arguments.factor:g}\n")
        sys.exit(1)
    print(f"worst: {net}, kpex/magic {ratio:.3f}, within a factor of {arguments.factor:g}")


if __name__ == "__main__":
    main()
