#!/usr/bin/env python3
# ==============================================================================
# iso_ring.py   Isolated NMOS guard ring laid out alone
# ==============================================================================

import argparse
import sys
from pathlib import Path

import klayout.db as db

from spokelay import geometry, kit, ring, switch
from spokelay.geometry import box, via_stack

CELL = "iso_ring"


def activ_extent(layout, cell):
    region = db.Region(cell.begin_shapes_rec(layout.layer(*kit.LAYERS["Activ"])))
    if region.is_empty():
        raise ValueError(f"cell {cell.name} has no Activ")
    extent = region.bbox()
    return tuple(round(v * layout.dbu, 6) for v in (extent.left, extent.bottom, extent.right,
                                                    extent.top))


def draw(spec, workdir):
    layout = db.Layout()
    layout.dbu = 0.001
    array = switch.build(layout, spec, "iso_nmos", workdir)
    top = layout.create_cell(CELL)
    top.insert(db.DCellInstArray(array.cell.cell_index(), db.DTrans(0, 0)))

    guards = activ_extent(layout, array.cell)
    iso = ring.isolated(layout, top, guards, body="S", tie="T")
    outer = ring.substrate(layout, top, iso.nwell, guards, net="VSS")

    # body tap joins the source trunks where they cross its lower side
    body_y0 = iso.body[1] + ring.METAL_INSET
    body_y1 = iso.body[1] + ring.TAP_WIDTH - ring.METAL_INSET
    for x0, x1, kind in array.trunk_x:
        if kind == "source":
            box(top, layout, "Metal5", x0, iso.body[1], x1, 0.0)
            via_stack(top, layout, "Metal1", "Metal5", x0, body_y0, x1, body_y1)

    # pins
    for x0, x1, kind in array.trunk_x:
        name = "D" if kind == "drain" else "S"
        geometry.label(top, layout, "TopMetal1", name, (x0 + x1) / 2, array.height / 2)
    x0, y0, x1, y1 = array.gate_bus
    geometry.label(top, layout, "Metal3", "G", (x0 + x1) / 2, (y0 + y1) / 2)
    tie_y = iso.tie[1] + ring.TAP_WIDTH / 2
    geometry.label(top, layout, "Metal1", "T", (iso.tie[0] + iso.tie[2]) / 2, tie_y)
    vss_y = outer.outer[1] + ring.TAP_WIDTH / 2
    geometry.label(top, layout, "Metal1", "VSS", (outer.outer[0] + outer.outer[2]) / 2, vss_y)
    return layout, iso.records + [outer], [iso.well]


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("sizes")
    parser.add_argument("gds")
    args = parser.parse_args(argv)
    out = Path(args.gds)
    out.parent.mkdir(parents=True, exist_ok=True)
    try:
        spec = switch.read_spec(args.sizes)
        layout, records, wells = draw(spec, out.parent / "devices")
    except (ValueError, kit.KitError) as error:
        print(f"iso_ring: {error}", file=sys.stderr)
        return 1
    layout.write(str(out))
    ring.write_table(out, CELL, "design/primitives/iso_ring.py", records, wells)
    print(f"iso_ring: {out}, {len(records)} rings, {wells[0].spice()}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
