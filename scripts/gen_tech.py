#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# gen_tech.py    SG13G2 layers, rules and passive figures
# ----------------------------------------------------------------------------

import argparse
import decimal
import json
import os
import re
import sys
import xml.etree.ElementTree as ElementTree

# ----------------------------------------------------------------------------
# Kit files and output
# ----------------------------------------------------------------------------

DEFAULT_PDK_ROOT = "/opt/pdk"
JSON_FILE        = "ihp-sg13g2/libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json"
LYP_FILE         = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
PCELL_FILE       = "ihp-sg13g2/libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech_mod.json"
MODELS_FOLDER    = "ihp-sg13g2/libs.tech/ngspice/models"
REPOSITORY       = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DEFAULT_OUT      = os.path.join(REPOSITORY, "tech/sg13g2.json")
COMMAND          = "python3 scripts/gen_tech.py"

# ----------------------------------------------------------------------------
# Wanted layers
# ----------------------------------------------------------------------------

LAYERS = (
    ("Substrate",   ("drawing",)),
    ("NWell",       ("drawing",)),
    ("PWell",       ("block",)),
    ("nBuLay",      ("drawing",)),
    ("Activ",       ("drawing", "pin")),
    ("ThickGateOx", ("drawing",)),
    ("GatPoly",     ("drawing", "pin")),
    ("PolyRes",     ("drawing",)),
    ("pSD",         ("drawing",)),
    ("nSD",         ("drawing",)),
    ("SalBlock",    ("drawing",)),
    ("EXTBlock",    ("drawing",)),
    ("RES",         ("drawing",)),
    ("HeatTrans",   ("drawing",)),
    ("Cont",        ("drawing",)),
    ("Metal1",      ("drawing", "pin", "text")),
    ("Via1",        ("drawing",)),
    ("Metal2",      ("drawing", "pin", "text")),
    ("Via2",        ("drawing",)),
    ("Metal3",      ("drawing", "pin", "text")),
    ("Via3",        ("drawing",)),
    ("Metal4",      ("drawing", "pin", "text")),
    ("Via4",        ("drawing",)),
    ("Metal5",      ("drawing", "pin", "text")),
    ("MIM",         ("drawing",)),
    ("Vmim",        ("drawing",)),
    ("TopVia1",     ("drawing",)),
    ("TopMetal1",   ("drawing", "pin", "text")),
    ("TopVia2",     ("drawing",)),
    ("TopMetal2",   ("drawing", "pin", "text")),
    ("TEXT",        ("drawing",)),
)

# ----------------------------------------------------------------------------
# Wanted rules
# ----------------------------------------------------------------------------

RULE_PREFIXES = (
    "NW_",    # NWell
    "NBL_",   # nBuLay
    "Act_",   # Activ
    "TGO_",   # ThickGateOx
    "Gat_",   # GatPoly
    "pSD_",   # pSD
    "nSDB_",  # nSD:block
    "Sal_",   # SalBlock
    "Cnt_",   # Cont
    "CntB_",  # ContBar
    "Rppd_",  # Rppd resistor
    "Rhi_",   # Rhigh resistor
    "LU_",    # Latch-up
    "M1_",    # Metal1
    "V1_",    # Via1
    "Mn_",    # Metal2 to Metal5
    "Vn_",    # Via2 to Via4
    "Mim_",   # MIM
    "TV1_",   # TopVia1
    "TM1_",   # TopMetal1
    "TV2_",   # TopVia2
    "TM2_",   # TopMetal2
)

# techParams mixes lengths with areas and densities under the same prefixes
# and gives no units. The units below are taken from the rule texts in the
# kit's DRC deck (libs.tech/klayout/tech/drc/rule_decks/sg13g2_maximal.drc).
AREA_RULES = (
    "Act_d", "Act_e", "Gat_e", "pSD_g", "pSD_k", "pSD_l",
    "M1_d", "Mn_d", "Mim_f", "Mim_g",
)

# Densities are fractions of one. Rhi_b only states that pSD and nSD coincide.
SKIPPED_RULES = (
    "M1_j", "M1_k", "Mn_j", "Mn_k",
    "TM1_c", "TM1_d", "TM2_c", "TM2_d",
    "Rhi_b",
)

# PCell size limits, as the kit's PCell library states them
PCELL_LIMITS = (
    ("nmosHV", ("minW", "maxW", "minL", "maxL")),
    ("pmosHV", ("minW", "maxW", "minL", "maxL")),
    ("rppd",   ("minW", "minL")),
    ("cmim",   ("minLW",)),
)

COUNT_SUFFIX = "_nr"
NM_PER_UM    = decimal.Decimal(1000)
NM2_PER_UM2  = NM_PER_UM * NM_PER_UM
M_PER_UM     = decimal.Decimal("1e-6")

# ----------------------------------------------------------------------------
# Wanted model cards
# ----------------------------------------------------------------------------

CAP_CORNERS  = "cornerCAP.lib"
CAP_CARDS    = "capacitors_mod.lib"
CAP_TYPICAL  = "cap_typ"
CAP_BEST     = "cap_bcs"
CAP_WORST    = "cap_wcs"
RES_CORNERS  = "cornerRES.lib"
RES_CARDS    = "resistors_mod.lib"
RES_TYPICAL  = "res_typ"
RES_BEST     = "res_bcs"
RES_WORST    = "res_wcs"


class KitError(Exception):
    pass


# ----------------------------------------------------------------------------
# Kit readers
# ----------------------------------------------------------------------------

def require_file(path):
    if not os.path.isfile(path):
        raise KitError(f"missing kit file {path}")


def read_tech_params(path):
    require_file(path)
    try:
        with open(path, encoding="utf-8") as stream:
            document = json.load(stream, parse_float=decimal.Decimal)
    except ValueError as error:
        raise KitError(f"{path} is not valid JSON ({error})")

    params = document.get("techParams")
    if not isinstance(params, dict):
        raise KitError(f"{path} has no techParams")
    return params


def read_layer_numbers(path):
    require_file(path)
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise KitError(f"{path} is not valid XML ({error})")

    numbers = {}
    for entry in root.iter("properties"):
        name   = entry.findtext("name") or ""
        source = entry.findtext("source") or ""
        match  = re.fullmatch(r"\s*(\d+)/(\d+)\s*", source)
        if "." not in name or match is None:
            continue
        layer, purpose = name.split(".", 1)
        numbers[(layer, purpose)] = (int(match.group(1)), int(match.group(2)))
    return numbers


# ----------------------------------------------------------------------------
# Conversion
# ----------------------------------------------------------------------------

def to_integer(name, value, scale, unit):
    if isinstance(value, bool) or not isinstance(value, (int, decimal.Decimal)):
        raise KitError(f"rule {name} has the non-numeric value {value!r}")

    scaled = decimal.Decimal(value) * scale
    if scaled != scaled.to_integral_value():
        raise KitError(f"rule {name} value {value} is not an integer number of {unit}")
    return int(scaled)


def constant_name(text):
    return re.sub(r"[^A-Za-z0-9]", "_", text).upper()


def layer_constant(layer, purpose):
    if purpose == "drawing":
        return constant_name(layer)
    return constant_name(f"{layer}_{purpose}")


def select_layers(numbers):
    layers = []
    for layer, purposes in LAYERS:
        for purpose in purposes:
            if (layer, purpose) not in numbers:
                raise KitError(f"layer {layer}.{purpose} is absent from the layer properties")
            gds_layer, datatype = numbers[(layer, purpose)]
            layers.append((layer_constant(layer, purpose), layer, purpose, gds_layer, datatype))
    return layers


def select_rules(params):
    for name in AREA_RULES + SKIPPED_RULES:
        if name not in params:
            raise KitError(f"rule {name} is absent from techParams")

    lengths = []
    counts  = []
    areas   = []
    for prefix in RULE_PREFIXES:
        names = [name for name in params if name.startswith(prefix)]
        if not names:
            raise KitError(f"no rule with prefix {prefix} in techParams")

        for name in names:
            value = params[name]
            if isinstance(value, str) or name in SKIPPED_RULES:
                continue
            if name.endswith(COUNT_SUFFIX):
                counts.append((name, to_integer(name, value, 1, "units"), value))
            elif name in AREA_RULES:
                areas.append((name, to_integer(name, value, NM2_PER_UM2, "square nanometres"), value))
            else:
                lengths.append((name, to_integer(name, value, NM_PER_UM, "nanometres"), value))
    return lengths, counts, areas


def check_unique(names):
    seen = set()
    for name in names:
        if name in seen:
            raise KitError(f"two kit names map to the constant {name}")
        seen.add(name)


def read_pcell_limits(path):
    require_file(path)
    try:
        with open(path, encoding="utf-8") as stream:
            document = json.load(stream, parse_float=decimal.Decimal)
    except ValueError as error:
        raise KitError(f"{path} is not valid JSON ({error})")

    pcells = document.get("pcells")
    if not isinstance(pcells, dict):
        raise KitError(f"{path} has no pcells")

    limits = []
    for pcell, keys in PCELL_LIMITS:
        for key in keys:
            name = f"{pcell}_{key}"
            text = pcells.get(name)
            if not isinstance(text, str) or not text.endswith("u"):
                raise KitError(f"PCell limit {name} is absent or not in um")
            try:
                value = decimal.Decimal(text[:-1])
            except decimal.InvalidOperation:
                raise KitError(f"PCell limit {name} = {text} is not a number")
            number = to_integer(name, value, NM_PER_UM, "nanometres")
            limits.append((f"{pcell}_{key[:3]}_{key[3:]}", number, text))
    return limits


# ----------------------------------------------------------------------------
# Model cards
# ----------------------------------------------------------------------------

ASSIGNMENT = re.compile(r"(\w+)\s*=\s*([^\s()]+)")
NUMBER     = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
MODEL      = re.compile(r"\.model\s+(\w+)\s+(\w+)", re.IGNORECASE)


def spice_cards(path):
    """Cards of a SPICE library, continuations joined and comments dropped."""
    require_file(path)
    try:
        with open(path, encoding="utf-8") as stream:
            lines = stream.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise KitError(f"cannot read {path} ({error})")

    cards = []
    for line in lines:
        text = line.split(";", 1)[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not cards:
                raise KitError(f"{path} begins with a continuation line")
            cards[-1] += " " + text[1:]
        else:
            cards.append(text)
    return cards


def block(cards, opening, closing, name, path):
    """Cards between the opening card of name and the next closing card."""
    starts = [index for index, card in enumerate(cards)
              if card.lower().split()[:2] == [opening, name.lower()]]
    if len(starts) != 1:
        raise KitError(f"{path} has {len(starts)} {opening} {name} cards, expected 1")

    body = []
    for card in cards[starts[0] + 1:]:
        if card.lower().split()[0] == closing:
            return body
        body.append(card)
    raise KitError(f"{path} has no {closing} after {opening} {name}")


def parameters(cards):
    """Values of the .param cards, by lower-case name."""
    values = {}
    for card in cards:
        if card.lower().startswith(".param"):
            values.update((name.lower(), value) for name, value in ASSIGNMENT.findall(card))
    return values


def model(cards, name, path):
    """Type and parameters of one .model card."""
    found = [(match, card) for card in cards for match in [MODEL.match(card)]
             if match and match.group(1).lower() == name.lower()]
    if len(found) != 1:
        raise KitError(f"{path} has {len(found)} .model {name} cards, expected 1")
    match, card = found[0]
    values = dict((key.lower(), value) for key, value in ASSIGNMENT.findall(card[match.end():]))
    return match.group(2).lower(), values


def number(name, text, path):
    if text is None:
        raise KitError(f"{path} gives no {name}")
    if not NUMBER.fullmatch(text):
        raise KitError(f"{path} gives {name} = {text}, not a plain number")
    return decimal.Decimal(text)


def product(name, text, path):
    """A plain number, or a product of plain numbers such as 0.9*1.5E-15."""
    if text is None:
        raise KitError(f"{path} gives no {name}")
    factors = text.split("*")
    if not all(NUMBER.fullmatch(factor) for factor in factors):
        raise KitError(f"{path} gives {name} = {text}, not a plain number or a product of plain numbers")
    value = decimal.Decimal(1)
    for factor in factors:
        value *= decimal.Decimal(factor)
    return value


def corner_parameter(corners, path, section, name):
    """A parameter that one corner section of a corner library sets."""
    values = parameters(block(corners, ".lib", ".endl", section, path))
    if name not in values:
        raise KitError(f"{section} of {path} does not set {name}")
    return product(f"{name} of {section}", values[name], path)


def corner_number(name, text, corner, path):
    """A card value, or the parameter of the typical corner that the card names."""
    values, section, corner_path = corner
    if text is None or NUMBER.fullmatch(text):
        return number(name, text, path)
    if text.lower() not in values:
        raise KitError(f"{path} gives {name} = {text}, which {section} of {corner_path} does not set")
    return number(text, values[text.lower()], corner_path)


# ----------------------------------------------------------------------------
# Passive figures
# ----------------------------------------------------------------------------

def cmim_figures(folder):
    corners_path = os.path.join(folder, CAP_CORNERS)
    cards_path   = os.path.join(folder, CAP_CARDS)
    values = parameters(block(spice_cards(corners_path), ".lib", ".endl", CAP_TYPICAL, corners_path))
    corner = (values, CAP_TYPICAL, corners_path)
    cards  = spice_cards(cards_path)

    # cap_cmim hands w and l to cmim_core in units of sf
    scale = number("sf of cap_cmim", parameters(block(cards, ".subckt", ".ends", "cap_cmim", cards_path)).get("sf"),
                   cards_path)
    _, core = model(cards, "cmim_core", cards_path)
    area = corner_number("CJ of cmim_core", core.get("cj"), corner, cards_path)
    side = number("CJSW of cmim_core", core.get("cjsw"), cards_path)

    # the corners scale the parameter that CJ names
    corners = spice_cards(corners_path)
    best    = corner_parameter(corners, corners_path, CAP_BEST, core.get("cj").lower())
    worst   = corner_parameter(corners, corners_path, CAP_WORST, core.get("cj").lower())
    return (
        ("CMIM_AREA_CAPACITANCE", area / scale / scale, "F/m2",
         f"CJ of cmim_core at {CAP_TYPICAL}"),
        ("CMIM_AREA_CAPACITANCE_BCS", best / scale / scale, "F/m2",
         f"CJ of cmim_core at {CAP_BEST}"),
        ("CMIM_AREA_CAPACITANCE_WCS", worst / scale / scale, "F/m2",
         f"CJ of cmim_core at {CAP_WORST}"),
        ("CMIM_SIDE_CAPACITANCE", side / scale, "F/m",
         "CJSW of cmim_core"),
    )


def rppd_figures(folder):
    corners_path = os.path.join(folder, RES_CORNERS)
    cards_path   = os.path.join(folder, RES_CARDS)
    values  = parameters(block(spice_cards(corners_path), ".lib", ".endl", RES_TYPICAL, corners_path))
    corner  = (values, RES_TYPICAL, corners_path)
    cards   = spice_cards(cards_path)
    circuit = parameters(block(cards, ".subckt", ".ends", "rppd", cards_path))

    kind, card = model(cards, "res_rppd", cards_path)
    if kind != "r3_cmc":
        raise KitError(f"{cards_path} gives res_rppd as {kind}, not r3_cmc, whose xw is in um")
    sheet = corner_number("rsh of res_rppd", card.get("rsh"), corner, cards_path)

    # the corners set the parameter that rsh names
    corners = spice_cards(corners_path)
    best    = corner_parameter(corners, corners_path, RES_BEST, card.get("rsh").lower())
    worst   = corner_parameter(corners, corners_path, RES_WORST, card.get("rsh").lower())

    # r3_cmc scales rsh by 1 + tc1 dT + tc2 dT2 and the heads by 1 + tc1rc dT
    linear    = number("tc1 of res_rppd", card.get("tc1"), cards_path)
    square    = number("tc2 of res_rppd", card.get("tc2"), cards_path)
    head_rate = number("tc1rc of res_rppd", card.get("tc1rc"), cards_path)

    # r3_cmc takes xw in um, where the subcircuit gives its lengths in m
    model_widening = number("xw of res_rppd", card.get("xw"), cards_path) * M_PER_UM

    head = number("rzspec of rppd", circuit.get("rzspec"), cards_path)
    widened = re.fullmatch(r"w\+(.+)", circuit.get("weff") or "")
    if widened is None:
        raise KitError(f"{cards_path} gives weff of rppd as {circuit.get('weff')}, not w plus a number")
    circuit_widening = number("the widening of weff of rppd", widened.group(1), cards_path)

    return (
        ("RPPD_SHEET_RESISTANCE", sheet, "ohm",
         f"rsh of res_rppd at {RES_TYPICAL}"),
        ("RPPD_SHEET_RESISTANCE_BCS", best, "ohm",
         f"rsh of res_rppd at {RES_BEST}"),
        ("RPPD_SHEET_RESISTANCE_WCS", worst, "ohm",
         f"rsh of res_rppd at {RES_WORST}"),
        ("RPPD_TC1", linear, "1/K",
         "tc1 of res_rppd"),
        ("RPPD_TC2", square, "1/K2",
         "tc2 of res_rppd"),
        ("RPPD_HEAD_TC1", head_rate, "1/K",
         "tc1rc of res_rppd"),
        ("RPPD_HEAD_RESISTANCE", head, "ohm m",
         "rzspec of rppd"),
        ("RPPD_SUBCIRCUIT_WIDENING", circuit_widening, "m",
         "weff of rppd less w"),
        ("RPPD_MODEL_WIDENING", model_widening, "m",
         "xw of res_rppd"),
    )


# ----------------------------------------------------------------------------
# JSON text
# ----------------------------------------------------------------------------

def sources_text(paths, pdk_root):
    root     = os.path.abspath(pdk_root)
    relative = [os.path.relpath(os.path.abspath(path), root) for path in paths]
    if any(path.startswith("..") for path in relative):
        return ", ".join(os.path.abspath(path) for path in paths)
    return ", ".join(relative) + " under PDK_ROOT"


def aligned(entries, indent):
    """JSON members one a line, their values in one column."""
    width = max(len(json.dumps(name)) for name, _ in entries) + 1
    lines = [f"{indent}{json.dumps(name) + ':':<{width}} {text}," for name, text in entries]
    lines[-1] = lines[-1][:-1]
    return lines


def figure(value):
    return json.dumps(float(value))


def render_table(name, entries):
    lines  = [f' "{name}": {{']
    lines += aligned([(key, str(number)) for key, number, _ in entries], "  ")
    return lines + [" },"]


def render_layers(layers):
    rows = []
    for constant, layer, purpose, number, datatype in layers:
        rows.append((json.dumps(constant) + ",", json.dumps(layer) + ",", json.dumps(purpose) + ",",
                     str(number) + ",", str(datatype)))
    widths = [max(len(row[column]) for row in rows) for column in range(4)]
    lines = [' "layers": [']
    for constant, layer, purpose, number, datatype in rows:
        lines.append(f'  {{"constant": {constant:<{widths[0]}} "name": {layer:<{widths[1]}} '
                     f'"purpose": {purpose:<{widths[2]}} "layer": {number:>{widths[3]}} '
                     f'"datatype": {datatype:>2}}},')
    lines[-1] = lines[-1][:-1]
    return lines + [" ],"]


def render_passives(figures):
    lines = [' "passives": {']
    width = max(len(json.dumps(name)) for name, _, _, _ in figures) + 1
    value = max(len(figure(number)) for _, number, _, _ in figures) + 1
    unit  = max(len(json.dumps(text)) for _, _, text, _ in figures) + 1
    for name, number, text, origin in figures:
        lines.append(f'  {json.dumps(name) + ":":<{width}} {{"value": {figure(number) + ",":<{value}} '
                     f'"unit": {json.dumps(text) + ",":<{unit}} "from": {json.dumps(origin)}}},')
    lines[-1] = lines[-1][:-1]
    return lines + [" }"]


def render(paths, models, pdk_root):
    json_path, lyp_path, pcell_path = paths
    params  = read_tech_params(json_path)
    numbers = read_layer_numbers(lyp_path)
    limits  = read_pcell_limits(pcell_path)
    figures = cmim_figures(models) + rppd_figures(models)

    if "grid" not in params:
        raise KitError("rule grid is absent from techParams")
    grid = to_integer("grid", params["grid"], NM_PER_UM, "nanometres")

    layers = select_layers(numbers)
    lengths, counts, areas = select_rules(params)
    check_unique([constant for constant, _, _, _, _ in layers])
    check_unique([constant_name(name) for name, _, _ in lengths + counts])
    check_unique([constant_name(name) for name, _, _ in areas])

    named   = lambda entries: [(constant_name(name), number, value) for name, number, value in entries]
    model_paths = [os.path.join(models, name) for name in (CAP_CORNERS, CAP_CARDS, RES_CORNERS, RES_CARDS)]
    generated = (f"generated by `{COMMAND}` from "
                 f"{sources_text([json_path, lyp_path, pcell_path] + model_paths, pdk_root)}, not edited by hand")

    lines  = ["{" + json.dumps("_generated") + ": " + json.dumps(generated) + ","]
    lines += [' "units": {"grid": "nm", "rules": "nm", "counts": "1", "areas": "nm2", "pcell": "nm"},']
    lines += [f' "grid": {grid},']
    lines += render_layers(layers)
    lines += render_table("rules", named(lengths))
    lines += render_table("counts", named(counts))
    lines += render_table("areas", named(areas))
    lines += render_table("pcell", named(limits))
    lines += render_passives(figures)
    return "\n".join(lines + ["}"]) + "\n"


# ----------------------------------------------------------------------------
# Check and write
# ----------------------------------------------------------------------------

def first_difference(old, new):
    old_lines = old.splitlines()
    new_lines = new.splitlines()
    for number, (old_line, new_line) in enumerate(zip(old_lines, new_lines), start=1):
        if old_line != new_line:
            return number, old_line, new_line
    number = min(len(old_lines), len(new_lines)) + 1
    return number, "\n".join(old_lines[number - 1:number]), "\n".join(new_lines[number - 1:number])


def main():
    pdk_root = os.environ.get("PDK_ROOT") or DEFAULT_PDK_ROOT

    parser = argparse.ArgumentParser(description="Write the SG13G2 layers, rules and passive figures of MULTA.")
    parser.add_argument("--json",   default=os.path.join(pdk_root, JSON_FILE),     help="kit tech json")
    parser.add_argument("--lyp",    default=os.path.join(pdk_root, LYP_FILE),      help="KLayout layer properties")
    parser.add_argument("--pcells", default=os.path.join(pdk_root, PCELL_FILE),    help="kit PCell parameters")
    parser.add_argument("--models", default=os.path.join(pdk_root, MODELS_FOLDER), help="kit ngspice model folder")
    parser.add_argument("--out",    default=DEFAULT_OUT,                           help="generated JSON file")
    parser.add_argument("--check", action="store_true", help="compare with --out instead of writing it")
    arguments = parser.parse_args()

    try:
        text = render((arguments.json, arguments.lyp, arguments.pcells), arguments.models, pdk_root)
    except KitError as error:
        print(f"gen_tech.py: error: {error}", file=sys.stderr)
        return 2

    if not arguments.check:
        os.makedirs(os.path.dirname(os.path.abspath(arguments.out)), exist_ok=True)
        with open(arguments.out, "w", encoding="utf-8") as stream:
            stream.write(text)
        return 0

    if not os.path.isfile(arguments.out):
        print(f"gen_tech.py: {arguments.out} is missing", file=sys.stderr)
        return 1
    with open(arguments.out, encoding="utf-8") as stream:
        committed = stream.read()
    if committed == text:
        return 0

    number, old_line, new_line = first_difference(committed, text)
    print(f"gen_tech.py: {arguments.out} is stale from line {number}", file=sys.stderr)
    print(f"  committed: {old_line}", file=sys.stderr)
    print(f"  generated: {new_line}", file=sys.stderr)
    return 1


if __name__ == "__main__":
    sys.exit(main())
