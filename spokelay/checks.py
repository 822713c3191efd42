# ==============================================================================
# checks.py   Strap current and ring continuity checks
# ==============================================================================

import argparse
import itertools
import json
import sys
from pathlib import Path

import klayout.db as db

from spokelay import files, kit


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


def _load(path, what, key):
    """A JSON table with its cell and a non-empty list under key."""
    table = files.load_json(path, CheckError, what)
    if not isinstance(table, dict) or "cell" not in table or key not in table:
        raise CheckError(f"{path}: needs 'cell' and '{key}'")
    if not table[key]:
        raise CheckError(f"{path}: the {key[:-1]} list is empty")
    return table


def _require(entry, keys, where):
    for key in keys:
        if key not in entry:
            raise CheckError(f"{where} has no '{key}'")


def _check_box(box, where):
    if not isinstance(box, list) or len(box) != 4 \
            or not all(isinstance(v, (int, float)) for v in box) \
            or box[2] <= box[0] or box[3] <= box[1]:
        raise CheckError(f"{where} {box!r} is not x0, y0, x1, y1")


# cut layer of a joint and the metals below and above it
CUT_METALS = {cut: (kit.METALS[kit.METALS.index(metal) - 1], metal)
              for metal, cut in kit.VIA_BELOW.items()}


def read_table(path):
    table = _load(path, "strap table", "straps")
    for index, strap in enumerate(table["straps"]):
        where = f"{path}: strap {index}"
        _require(strap, ("name", "layers", "axis", "box", "current_ma", "cuts", "joints"), where)
        if strap["axis"] not in ("x", "y"):
            raise CheckError(f"{where}: axis must be x or y, not {strap['axis']!r}")
        _check_box(strap["box"], f"{where}: box")
        if not _positive(strap["current_ma"]):
            raise CheckError(f"{where}: current {strap['current_ma']!r} must be a positive number")
        for layer in strap["layers"]:
            if layer not in kit.CURRENT_RULES or layer not in kit.LAYERS:
                raise CheckError(f"{where}: no current rule for layer {layer!r}")
        for cut in strap["cuts"]:
            if cut not in kit.CUT_CURRENT_MA or cut not in kit.LAYERS:
                raise CheckError(f"{where}: no current rule for cut {cut!r}")
        _check_joints(strap, where)
    return table


def _positive(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and value > 0


def _check_joints(strap, where):
    if not isinstance(strap["joints"], list):
        raise CheckError(f"{where}: joints must be a list")
    x0, y0, x1, y1 = strap["box"]
    for index, joint in enumerate(strap["joints"]):
        spot = f"{where} joint {index}"
        if not isinstance(joint, dict):
            raise CheckError(f"{spot} is not a record")
        _require(joint, ("name", "cut", "box", "current_ma"), spot)
        if joint["cut"] not in CUT_METALS:
            raise CheckError(f"{spot}: unknown cut layer {joint['cut']!r}, not among "
                             f"{sorted(CUT_METALS)}")
        _check_box(joint["box"], f"{spot}: box")
        if not _positive(joint["current_ma"]):
            raise CheckError(f"{spot}: current {joint['current_ma']!r} must be a positive number")
        left, bottom, right, top = joint["box"]
        if left < x0 - 1e-6 or bottom < y0 - 1e-6 or right > x1 + 1e-6 or top > y1 + 1e-6:
            raise CheckError(f"{spot}: box {joint['box']} is not inside the strap box")
    named = set(strap["cuts"])
    joined = {joint["cut"] for joint in strap["joints"]}
    if named != joined:
        raise CheckError(f"{where}: cuts {sorted(named)} do not match the joints on "
                         f"{sorted(joined)}")


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

def narrowest(region, box, axis):
    """Smallest width across the current path inside a strap's box.

    The clipped region is cut into slabs at every vertex position along the
    path. Inside a slab every piece is a trapezoid, so its width is read
    exactly at both slab ends, and a sloped notch reads its true width at
    its tip. Where a slab holds several pieces the widest counts, and a slab
    without metal measures zero.

    Known limits of the widest piece: a strap split into parallel lines that
    carry the current together is read as its widest line alone, which
    understates it, and a wide shape off the path that crosses the box is
    read as if the current used it."""
    clipped = (region & db.Region(box)).merged()
    if clipped.is_empty():
        return 0
    along = [box.bottom, box.top] if axis == "y" else [box.left, box.right]
    for polygon in clipped.each():
        points = list(polygon.each_point_hull())
        for hole in range(polygon.holes()):
            points += list(polygon.each_point_hole(hole))
        for point in points:
            value = point.y if axis == "y" else point.x
            if along[0] < value < along[1]:
                along.append(value)
    along = sorted(set(along))

    least = None
    for low, high in zip(along, along[1:]):
        if axis == "y":
            slab = db.Box(box.left, low, box.right, high)
        else:
            slab = db.Box(low, box.bottom, high, box.top)
        ends = [_slab_ends(piece, axis, low, high)
                for piece in (clipped & db.Region(slab)).merged().each()]
        width = _least_of_widest(ends) if ends else 0
        least = width if least is None else min(least, width)
    return least or 0


def _slab_ends(piece, axis, low, high):
    """Width of one slab piece at its low and high ends."""
    ends = {low: 0, high: 0}
    for edge in piece.each_edge():
        if axis == "y" and edge.p1.y == edge.p2.y and edge.p1.y in ends:
            ends[edge.p1.y] += abs(edge.dx())
        elif axis == "x" and edge.p1.x == edge.p2.x and edge.p1.x in ends:
            ends[edge.p1.x] += abs(edge.dy())
    return ends[low], ends[high]


def _least_of_widest(ends):
    """Least, over a slab, of the widest piece; each piece changes linearly.

    The widest piece can change where two pieces cross, so those places are
    read as well as the slab ends."""
    steps = {0.0, 1.0}
    for (a0, a1), (b0, b1) in itertools.combinations(ends, 2):
        slope = (a1 - a0) - (b1 - b0)
        if slope and 0 < (b0 - a0) / slope < 1:
            steps.add((b0 - a0) / slope)
    return min(max(start + (end - start) * step for start, end in ends) for step in steps)


def landed_cuts(layout, cell, cut, box):
    """Cuts of one layer whose footprint lies inside box and on both metals."""
    shapes = {}
    for name in (cut, *CUT_METALS[cut]):
        index = layout.find_layer(*kit.LAYERS[name])
        shapes[name] = db.Region() if index is None else \
            db.Region(cell.begin_shapes_rec_overlapping(index, box))
    below, above = CUT_METALS[cut]
    floor = db.Region(box) & shapes[below] & shapes[above]
    return shapes[cut].merged().inside(floor).count()


def capacity(layer, width_um):
    if width_um <= 0 or width_um < kit.METAL_RULES.get(layer, {"width": 0})["width"] - 1e-9:
        return 0.0
    return kit.line_limit_ma(layer, width_um)


def _dbu_box(values, dbu):
    return db.Box(*(round(v / dbu) for v in values))


def check_straps(gds, table_path):
    """Returns one result per strap; raises CheckError on bad input.

    Metal widths are read over the whole strap box. Cuts are counted joint
    by joint, only inside the overlap where the strap's current crosses to
    the next metal, against the current of that joint. A cut layer's entry
    in cuts is the (have, need) of its joint with the least spare."""
    table = read_table(table_path)
    layout, cell = files.read_layout(gds, table["cell"], CheckError)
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
        box = _dbu_box(strap["box"], dbu)
        widths = {layer: narrowest(region(layer), box, strap["axis"]) * dbu for layer in strap["layers"]}
        limit = sum(capacity(layer, width) for layer, width in widths.items())

        joints = []
        for joint in strap["joints"]:
            have = landed_cuts(layout, cell, joint["cut"], _dbu_box(joint["box"], dbu))
            need = kit.cuts_for_current(joint["cut"], joint["current_ma"])
            joints.append({"name": joint["name"], "cut": joint["cut"], "have": have,
                           "need": need, "ok": have >= need})
        cuts = {}
        for joint in joints:
            worst = cuts.get(joint["cut"])
            if worst is None or joint["have"] - joint["need"] < worst[0] - worst[1]:
                cuts[joint["cut"]] = (joint["have"], joint["need"])

        ok = limit >= strap["current_ma"] - 1e-9 and all(joint["ok"] for joint in joints)
        results.append({"name": strap["name"], "current_ma": strap["current_ma"], "limit_ma": limit,
                        "widths": widths, "cuts": cuts, "joints": joints, "ok": ok})
    return results


# ------------------------------------------------------------------------------
# Ring continuity
# ------------------------------------------------------------------------------
# A ring passes where, on each of its layers, the shapes inside its band
# form one closed loop around what it guards. Contacts count as closed where
# no two neighbours along the band are further apart than CUT_GAP. A plate
# layer must cover the whole area inside the outer edge of its band.

RING_LAYERS = ("Activ", "pSD", "Cont", "Metal1", "NWell", "nBuLay")
CUT_GAP = 1.00          # um
CORE_INSET = 0.10       # um, band edges left out, where layers are inset or outset
PLATES = ("nBuLay",)


def read_ring_table(path):
    table = _load(path, "ring table", "rings")
    for index, ring in enumerate(table["rings"]):
        where = f"{path}: ring {index}"
        _require(ring, ("name", "net", "layers", "outer", "width", "guards"), where)
        if not ring["layers"] or any(layer not in RING_LAYERS for layer in ring["layers"]):
            raise CheckError(f"{where}: layers {ring['layers']!r} are not among {RING_LAYERS}")
        for key in ("outer", "guards"):
            _check_box(ring[key], f"{where}: {key}")
        width = ring["width"]
        x0, y0, x1, y1 = ring["outer"]
        if not isinstance(width, (int, float)) or not 0 < 2 * width < min(x1 - x0, y1 - y0):
            raise CheckError(f"{where}: width {width!r} does not fit its outer box")
        if width <= 2 * CORE_INSET:
            raise CheckError(f"{where}: width {width!r} leaves no core inside {CORE_INSET} um edges")
    return table


def ring_failures(layout, cell, ring):
    """Failures of one ring record, each (layer, message)."""
    dbu = layout.dbu
    outer = _dbu_box(ring["outer"], dbu)
    width = round(ring["width"] / dbu)
    inner = outer.enlarged(-width, -width)
    guards = _dbu_box(ring["guards"], dbu)
    edge = round(CORE_INSET / dbu)
    core = db.Region(outer.enlarged(-edge, -edge)) - db.Region(inner.enlarged(edge, edge))
    failures = []

    if not inner.contains(guards.p1) or not inner.contains(guards.p2):
        failures.append(("", f"its inside {_place(inner, dbu)} does not enclose "
                             f"{_place(guards, dbu)}"))

    for layer in ring["layers"]:
        number, datatype = kit.LAYERS[layer]
        index = layout.find_layer(number, datatype)
        shapes = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index)).merged()
        if shapes.is_empty():
            failures.append((layer, "layer is missing"))
            continue

        if layer in PLATES:
            missing = (db.Region(outer) - shapes).merged()
            for piece in _largest(missing):
                failures.append((layer, f"does not cover {_place(piece.bbox(), dbu)}"))
            continue

        if layer == "Cont":
            shapes = shapes.sized(round(CUT_GAP / 2 / dbu)).merged()
        drawn = (shapes & core).merged()
        closed = any(_hole_holds(polygon, guards) for polygon in drawn.each())
        if not closed:
            missing = (core - drawn).merged()
            pieces = _largest(missing)
            if pieces:
                for piece in pieces:
                    failures.append((layer, f"gap at {_place(piece.bbox(), dbu)}"))
            else:
                failures.append((layer, "no closed loop around the guarded box"))
    return failures


def _hole_holds(polygon, box):
    for hole in range(polygon.holes()):
        points = list(polygon.each_point_hole(hole))
        if (db.Region(box) - db.Region(db.Polygon(points))).is_empty():
            return True
    return False


def _largest(region, count=3):
    pieces = sorted(region.each(), key=lambda piece: -piece.area())
    return pieces[:count]


def _place(box, dbu):
    return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}, {box.right * dbu:.3f}, " \
           f"{box.top * dbu:.3f}) um"


def check_rings(gds, table_path):
    """Every ring of the table against the layout; returns results per ring."""
    table = read_ring_table(table_path)
    layout, cell = files.read_layout(gds, table["cell"], CheckError)
    return [{"name": ring["name"], "failures": ring_failures(layout, cell, ring)}
            for ring in table["rings"]]


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m spokelay.checks")
    parser.add_argument("--rings", action="store_true", help="ring continuity check")
    parser.add_argument("gds")
    parser.add_argument("table")
    args = parser.parse_args(argv)
    return rings_main(args) if args.rings else straps_main(args)


def rings_main(args):
    try:
        results = check_rings(args.gds, args.table)
    except CheckError as error:
        print(f"ring check: {error}", file=sys.stderr)
        return 2
    failed = [result for result in results if result["failures"]]
    for result in failed:
        for layer, message in result["failures"]:
            print(f"FAIL ring {result['name']}{' ' + layer if layer else ''}: {message}")
    print(f"ring check {args.gds}: {len(results) - len(failed)} of {len(results)} rings "
          f"closed on every layer{'' if not failed else '; FAIL'}")
    return 1 if failed else 0


def straps_main(args):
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
        for joint in result["joints"]:
            if not joint["ok"]:
                print(f"  joint {joint['name']}: {joint['cut']} {joint['have']} of {joint['need']}")
    print(f"strap check {args.gds}: {len(results) - len(failed)} of {len(results)} straps "
          f"meet the DC current rules{'' if not failed else '; FAIL'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
