# ==============================================================================
# checks.py   Strap current check on a drawn layout
# ==============================================================================

import argparse
import json
import sys
from pathlib import Path

import klayout.db as db

from spokelay import kit


class CheckError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Strap table
# ------------------------------------------------------------------------------

def write_table(gds, cell, generator, records):
    """Strap table beside a layout, for the check below."""
    table = {"cell": cell, "generator": generator, "straps": records}
    path = Path(gds).with_suffix(".straps.json")
    path.write_text(json.dumps(table, indent=1) + "\n")
    return path


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: strap table is missing")
    try:
        table = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise CheckError(f"{path}: not valid JSON ({error})") from None
    if not isinstance(table, dict) or "cell" not in table or "straps" not in table:
        raise CheckError(f"{path}: needs 'cell' and 'straps'")
    if not table["straps"]:
        raise CheckError(f"{path}: the strap list is empty")
    for index, strap in enumerate(table["straps"]):
        where = f"{path}: strap {index}"
        for key in ("name", "layers", "axis", "box", "current_ma", "cuts"):
            if key not in strap:
                raise CheckError(f"{where} has no '{key}'")
        if strap["axis"] not in ("x", "y"):
            raise CheckError(f"{where}: axis must be x or y, not {strap['axis']!r}")
        box = strap["box"]
        if len(box) != 4 or not all(isinstance(v, (int, float)) for v in box) \
                or box[2] <= box[0] or box[3] <= box[1]:
            raise CheckError(f"{where}: box {box} is not x0, y0, x1, y1")
        if not isinstance(strap["current_ma"], (int, float)) or strap["current_ma"] <= 0:
            raise CheckError(f"{where}: current {strap['current_ma']!r} must be a positive number")
        for layer in strap["layers"]:
            if layer not in kit.CURRENT_RULES or layer not in kit.LAYERS:
                raise CheckError(f"{where}: no current rule for layer {layer!r}")
        for cut in strap["cuts"]:
            if cut not in kit.CUT_CURRENT_MA or cut not in kit.LAYERS:
                raise CheckError(f"{where}: no current rule for cut {cut!r}")
    return table


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

def narrowest(region, box, axis):
    """Smallest width across the current path inside a strap's box.

    The region is cut at every vertex along the path, so a notch anywhere
    in the box sets the width. Where a cut holds several pieces the widest
    counts, and a path with a gap measures zero."""
    clipped = (region & db.Region(box)).merged()
    if clipped.is_empty():
        return 0
    along = [box.bottom, box.top] if axis == "y" else [box.left, box.right]
    for polygon in clipped.each():
        for point in polygon.each_point_hull():
            value = point.y if axis == "y" else point.x
            if along[0] < value < along[1]:
                along.append(value)
        for hole in range(polygon.holes()):
            for point in polygon.each_point_hole(hole):
                value = point.y if axis == "y" else point.x
                if along[0] < value < along[1]:
                    along.append(value)
    along = sorted(set(along))
    least = None
    for low, high in zip(along, along[1:]):
        if high - low < 2:
            continue
        middle = (low + high) // 2
        if axis == "y":
            probe = db.Box(box.left, middle - 1, box.right, middle + 1)
        else:
            probe = db.Box(middle - 1, box.bottom, middle + 1, box.top)
        width = 0
        for piece in (clipped & db.Region(probe)).merged().each():
            extent = piece.bbox()
            width = max(width, extent.width() if axis == "y" else extent.height())
        least = width if least is None else min(least, width)
    return least or 0


def capacity(layer, width_um):
    if width_um <= 0 or width_um < kit.METAL_RULES.get(layer, {"width": 0})["width"] - 1e-9:
        return 0.0
    return kit.line_limit_ma(layer, width_um)


def check_straps(gds, table_path):
    """Returns one result per strap; raises CheckError on bad input."""
    table = read_table(table_path)
    gds = Path(gds)
    if not gds.is_file():
        raise CheckError(f"{gds}: layout is missing")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise CheckError(f"{gds}: cannot be read ({error})") from None
    cell = layout.cell(table["cell"])
    if cell is None:
        raise CheckError(f"{gds}: no cell {table['cell']}")
    dbu = layout.dbu

    regions = {}

    def region(name):
        if name not in regions:
            number, datatype = kit.LAYERS[name]
            index = layout.find_layer(number, datatype)
            regions[name] = db.Region() if index is None else \
                db.Region(cell.begin_shapes_rec(index)).merged()
        return regions[name]

    results = []
    for strap in table["straps"]:
        x0, y0, x1, y1 = (round(v / dbu) for v in strap["box"])
        box = db.Box(x0, y0, x1, y1)
        widths = {layer: narrowest(region(layer), box, strap["axis"]) * dbu for layer in strap["layers"]}
        limit = sum(capacity(layer, width) for layer, width in widths.items())
        cuts = {}
        for cut in strap["cuts"]:
            count = (region(cut) & db.Region(box)).count()
            cuts[cut] = (count, kit.cuts_for_current(cut, strap["current_ma"]))
        ok = limit >= strap["current_ma"] - 1e-9 and all(have >= need for have, need in cuts.values())
        results.append({"name": strap["name"], "current_ma": strap["current_ma"], "limit_ma": limit,
                        "widths": widths, "cuts": cuts, "ok": ok})
    return results


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m spokelay.checks")
    parser.add_argument("gds")
    parser.add_argument("table")
    args = parser.parse_args(argv)
    try:
        results = check_straps(args.gds, args.table)
    except CheckError as error:
        print(f"strap check: {error}", file=sys.stderr)
        return 2
    failed = [r for r in results if not r["ok"]]
    for result in failed:
        widths = ", ".join(f"{layer} {width:.3f} um" for layer, width in result["widths"].items())
        cuts = ", ".join(f"{cut} {have} of {need}" for cut, (have, need) in result["cuts"].items())
        print(f"FAIL {result['name']}: {result['limit_ma']:.2f} mA limit for "
              f"{result['current_ma']:.2f} mA ({widths}{'; ' + cuts if cuts else ''})")
    print(f"strap check {args.gds}: {len(results) - len(failed)} of {len(results)} straps "
          f"meet the DC current rules{'' if not failed else '; FAIL'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
