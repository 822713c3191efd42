# ==============================================================================
# wells.py   Isolated wells against the kit's isolbox device
# ==============================================================================

import argparse
import ast
import operator
import re
import sys
from pathlib import Path

from spokelay import extract, kit, kitdeck

AREA_TOLERANCE = 0.005      # relative, kit deck against the drawn nBuLay


class WellError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Netlist lines
# ------------------------------------------------------------------------------

NUMBER = re.compile(r"^([-+0-9.eE]+)([a-zA-Z]*)$")
SCALES = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def number(text):
    match = NUMBER.match(text)
    if not match or match.group(2).lower() not in SCALES:
        raise WellError(f"{text!r} is not a number")
    try:
        return float(match.group(1)) * SCALES[match.group(2).lower()]
    except ValueError:
        raise WellError(f"{text!r} is not a number") from None


def _lines(text):
    """Element lines with continuations joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            joined.append(line.strip())
    return joined


def _isolbox_lines(text):
    return [line.split() for line in _lines(text)
            if len(line.split()) > 4 and line.split()[4].lower() == "isolbox"]


def _parameters(words, keys, where):
    values = {}
    for word in words[5:]:
        key, _, value = word.partition("=")
        values[key.lower()] = value
    missing = [key for key in keys if key not in values]
    if missing:
        raise WellError(f"{where}: isolbox {words[0]} has no {', '.join(missing)}")
    return {key: number(values[key]) for key in keys}


def deck_isolboxes(text):
    """isolbox devices of a kit-deck netlist: nets, area in um2, perimeter in um."""
    found = []
    for words in _isolbox_lines(text):
        values = _parameters(words, ("a", "p"), "kit deck")
        found.append({"name": words[0], "isosub": words[1].replace("\\", ""),
                      "nwell": words[2].replace("\\", ""), "bn": words[3],
                      "area_um2": values["a"] * 1e12, "perimeter_um": values["p"] * 1e6})
    return found


def schematic_isolboxes(text):
    """isolbox instances of a schematic netlist: nets, l and w in um."""
    found = []
    for words in _isolbox_lines(text):
        values = _parameters(words, ("l", "w"), "schematic")
        found.append({"name": words[0], "isosub": words[1], "nwell": words[2], "bn": words[3],
                      "l": values["l"] * 1e6, "w": values["w"] * 1e6})
    return found


# ------------------------------------------------------------------------------
# Check
# ------------------------------------------------------------------------------

def compare(wells, deck, schematic):
    """Failures of the drawn wells against the kit deck's and the schematic's isolboxes."""
    failures = []
    if len(deck) != len(wells):
        failures.append(f"the kit's deck extracts {len(deck)} isolbox for {len(wells)} "
                        "isolated wells")
    if len(schematic) != len(wells):
        failures.append(f"the schematic holds {len(schematic)} isolbox for {len(wells)} "
                        "isolated wells")
    for well in wells:
        area = well["l"] * well["w"]
        perimeter = 2 * (well["l"] + well["w"])
        drawn = [device for device in deck if device["isosub"] == well["body"]]
        if len(drawn) != 1:
            failures.append(f"well {well['name']}: the kit's deck puts {len(drawn)} isolbox on "
                            f"body {well['body']}")
        for device in drawn[:1]:
            if device["bn"] != well["substrate"]:
                failures.append(f"well {well['name']}: bn on {device['bn']}, not "
                                f"{well['substrate']}")
            for key, want in (("area_um2", area), ("perimeter_um", perimeter)):
                if abs(device[key] - want) > AREA_TOLERANCE * want:
                    failures.append(f"well {well['name']}: the kit's deck reads {key} "
                                    f"{device[key]:g} against {want:g} drawn")
        named = [device for device in schematic if device["isosub"] == well["body"]]
        if len(named) != 1:
            failures.append(f"well {well['name']}: the schematic has {len(named)} isolbox on "
                            f"body {well['body']}")
        for device in named[:1]:
            nets = (device["nwell"], device["bn"])
            if nets != (well["tie"], well["substrate"]):
                failures.append(f"well {well['name']}: schematic isolbox on {', '.join(nets)}, "
                                f"drawn on {well['tie']}, {well['substrate']}")
            for key in ("l", "w"):
                if abs(device[key] - well[key]) > 1e-3:
                    failures.append(f"well {well['name']}: schematic {key} {device[key]:g} um, "
                                    f"drawn {well[key]:g} um")
    return failures


def check(gds, cell, rings, schematic, workdir):
    wells = extract.read_wells(rings)
    if not wells:
        raise WellError(f"{rings} lists no isolated well")
    path = Path(schematic)
    if not path.is_file():
        raise WellError(f"{path}: schematic netlist is missing")
    netlist = kitdeck.extract_netlist(gds, cell, workdir, WellError)
    return compare(wells, deck_isolboxes(netlist), schematic_isolboxes(path.read_text()))


# ------------------------------------------------------------------------------
# Junction capacitance from the kit's cards
# ------------------------------------------------------------------------------

OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
             ast.Div: operator.truediv}


def evaluate(expression, names):
    """A kit parameter expression of + - * / over numbers with SPICE scales."""
    text = re.sub(r"(\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)([fpnumk])\b",
                  lambda found: repr(float(found.group(1)) * SCALES[found.group(2)]),
                  expression)

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id in names:
            return names[node.id]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, ast.USub):
            return -walk(node.operand)
        raise WellError(f"expression {expression!r} is outside what the reader takes")

    try:
        return walk(ast.parse(text, mode="eval"))
    except SyntaxError:
        raise WellError(f"expression {expression!r} does not parse") from None


def _block(text, start, stop):
    begin = re.search(start, text, re.IGNORECASE | re.MULTILINE)
    if not begin:
        raise WellError(f"no {start!r} in the kit's diode library")
    end = re.search(stop, text[begin.end():], re.IGNORECASE | re.MULTILINE)
    return text[begin.start(): begin.end() + (end.start() if end else len(text))]


def _assignments(block):
    values = {}
    for line in block.splitlines():
        if line.lstrip().startswith("*"):
            continue
        for key, value in re.findall(r"(\w+)\s*=\s*('[^']*'|\S+)", line):
            values[key.lower()] = value.strip("'")
    return values


def inner_junction_card(library=None):
    """The area and sidewall capacitance terms of the isolated p-well junction."""
    path = Path(library) if library else kit.pdk_root() / "libs.tech/ngspice/models/diodes.lib"
    if not path.is_file():
        raise WellError(f"{path} is missing")
    text = path.read_text()
    card = _assignments(_block(text, r"^\.model\s+dincaparea_mod\b", r"^\.model\b|^\.ends\b"))
    sizes = _assignments(_block(text, r"^\.subckt\s+dpwdnw\b", r"^d\w*\s"))
    needed = ("cj", "cjsw", "mj", "mjsw", "vj", "php")
    missing = [key for key in needed if key not in card] + \
              [key for key in ("aw", "pw") if key not in sizes]
    if missing:
        raise WellError(f"{path}: the isolated-well junction lacks {', '.join(missing)}")
    values = {key: evaluate(card[key], {}) for key in needed}
    values["aw"], values["pw"] = sizes["aw"], sizes["pw"]
    return values


def junction_capacitance(l_um, w_um, reverse_v, library=None):
    """Small-signal capacitance (F) between the isolated p-well and its NWell."""
    if not (l_um > 0 and w_um > 0):
        raise WellError(f"well of {l_um} x {w_um} um")
    if reverse_v < 0:
        raise WellError(f"{reverse_v} V forward bias is outside the depletion formula")
    card = inner_junction_card(library)
    names = {"l": l_um * 1e-6, "w": w_um * 1e-6}
    area_um2 = evaluate(card["aw"], names) * 1e12
    perimeter_um = evaluate(card["pw"], names) * 1e6
    area = card["cj"] * area_um2 / (1 + reverse_v / card["vj"]) ** card["mj"]
    side = card["cjsw"] * perimeter_um / (1 + reverse_v / card["php"]) ** card["mjsw"]
    return area + side


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m spokelay.wells")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("rings", help="ring table with the isolated wells")
    parser.add_argument("schematic", help="schematic netlist")
    parser.add_argument("--workdir", default=None)
    args = parser.parse_args(argv)
    workdir = Path(args.workdir or Path(args.gds).parent / f"{args.cell}.wells")
    try:
        failures = check(args.gds, args.cell, args.rings, args.schematic, workdir)
    except (WellError, extract.ExtractError, kit.KitError) as error:
        print(f"well check: {error}", file=sys.stderr)
        return 2
    for failure in failures:
        print(f"FAIL {args.cell} {failure}")
    print(f"well check {args.cell}: {'FAIL' if failures else 'every isolated well is an isolbox'}"
          " in the kit's deck and the schematic")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
