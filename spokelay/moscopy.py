# ==============================================================================
# moscopy.py   Well cells copied without isolbox, for MOS LVS
# ==============================================================================
"""Stand-in copies of the cells that hold an isolated well.

Sign-off refuses a schematic that holds the kit's isolbox, so nothing of such
a cell is compared. The copy drops the isolbox from both views: the
recognition patch and its text from the layout, the isolbox line from the
schematic's netlist. Everything else is the drawn cell, renamed, so that
Magic and netgen match every MOS of it. The copies are built, never drawn or
committed; the isolbox itself stays with make check-wells."""

import argparse
import sys
from pathlib import Path

import gdstk
from spicelib import SpiceEditor
from spicelib.utils.detect_encoding import EncodingDetectError

from spokelay import kit

SUFFIX = "_mos_copy"


class CopyError(ValueError):
    pass


def copy_name(cell):
    return cell + SUFFIX


# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

def layout_copy(source, cell, target):
    """The drawn GDS without isolbox patches and texts, top cell renamed.

    Returns the count of patches and texts removed; a cell with none of
    either is refused, since its copy would stand in for nothing."""
    try:
        library = gdstk.read_gds(str(source))
    except (OSError, RuntimeError) as error:
        raise CopyError(f"{source}: {error}") from None
    tops = [top for top in library.top_level() if top.name == cell]
    if len(tops) != 1:
        raise CopyError(f"{source}: no top cell {cell}")
    patch_layer, patch_type = kit.LAYERS["Recog.diode"]
    text_layer, text_type = kit.LAYERS["TEXT"]
    patches = texts = 0
    for each in library.cells:
        found = [polygon for polygon in each.polygons
                 if (polygon.layer, polygon.datatype) == (patch_layer, patch_type)]
        each.remove(*found)
        patches += len(found)
        marks = [label for label in each.labels
                 if (label.layer, label.texttype) == (text_layer, text_type)
                 and label.text.lower() == "isolbox"]
        each.remove(*marks)
        texts += len(marks)
    if patches == 0 or texts == 0:
        raise CopyError(f"{source}: {cell} has {patches} isolbox patches and {texts} isolbox "
                        f"texts; a copy needs both")
    if patches != texts:
        raise CopyError(f"{source}: {cell} has {patches} isolbox patches for {texts} texts")
    tops[0].name = copy_name(cell)
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(target))
    return patches


# ------------------------------------------------------------------------------
# Schematic netlist
# ------------------------------------------------------------------------------

def schematic_copy(source, cell, target):
    """The schematic's netlist without its isolbox lines, subcircuit renamed.

    Returns the count of isolbox lines removed."""
    try:
        editor = SpiceEditor(str(source), include_file=True)
    except (OSError, SyntaxError, ValueError, EncodingDetectError) as error:
        raise CopyError(f"{source}: {error}") from None
    circuits = [item for item in editor.netlist
                if not isinstance(item, str) and hasattr(item, "setname")]
    named = [circuit for circuit in circuits if circuit.name() == cell]
    if len(named) != 1:
        raise CopyError(f"{source}: no subcircuit {cell}")
    circuit = named[0]
    boxes = [name for name in circuit.get_components()
             if name.upper().startswith("X")
             and str(circuit.get_component_value(name)).lower() == "isolbox"]
    if not boxes:
        raise CopyError(f"{source}: {cell} holds no isolbox line")
    for name in boxes:
        circuit.remove_component(name)
    circuit.setname(copy_name(cell))
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    editor.save_netlist(str(target))
    return len(boxes)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="copy of a well cell without isolbox")
    parser.add_argument("cell")
    parser.add_argument("--gds", nargs=2, metavar=("SOURCE", "TARGET"))
    parser.add_argument("--spice", nargs=2, metavar=("SOURCE", "TARGET"))
    args = parser.parse_args(argv)
    if not args.gds and not args.spice:
        parser.error("give --gds, --spice or both")
    try:
        if args.gds:
            count = layout_copy(args.gds[0], args.cell, args.gds[1])
            print(f"moscopy: {args.gds[1]} {copy_name(args.cell)}, {count} isolbox marker(s) left out")
        if args.spice:
            count = schematic_copy(args.spice[0], args.cell, args.spice[1])
            print(f"moscopy: {args.spice[1]} {copy_name(args.cell)}, {count} isolbox line(s) left out")
    except CopyError as error:
        print(f"moscopy: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
