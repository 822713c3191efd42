#!/usr/bin/env python3
# ==============================================================================
# switch_array.py   Switch array primitive laid out alone
# ==============================================================================

import argparse
import sys
from pathlib import Path

import klayout.db as db

from spokelay import checks, geometry, kit, switch

CELL = "switch_array"


def draw(spec, workdir):
    layout = db.Layout()
    layout.dbu = 0.001
    array = switch.build(layout, spec, CELL, workdir)
    top = array.cell

    # pins on one trunk of each kind and on the gate bus
    for x0, x1, kind in array.trunk_x:
        name = "D" if kind == "drain" else "S"
        if not any(s.is_text() and s.text.string == name
                   for s in top.shapes(geometry.layer(layout, "TopMetal1.text")).each()):
            geometry.label(top, layout, "TopMetal1", name, (x0 + x1) / 2, array.height / 2)
    x0, y0, x1, y1 = array.gate_bus
    geometry.label(top, layout, "Metal3", "G", (x0 + x1) / 2, (y0 + y1) / 2)
    return layout, array


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("sizes")
    parser.add_argument("gds")
    args = parser.parse_args(argv)
    try:
        spec = switch.read_spec(args.sizes)
        out = Path(args.gds)
        out.parent.mkdir(parents=True, exist_ok=True)
        layout, array = draw(spec, out.parent / "devices")
    except (ValueError, kit.KitError) as error:
        print(f"switch_array: {error}", file=sys.stderr)
        return 1
    layout.write(str(out))
    records = [strap.record(f"{strap.net} {index}") for index, strap in enumerate(array.straps)]
    checks.write_table(out, CELL, "design/primitives/switch_array.py", records)
    print(f"switch_array: {out} {array.width:.2f} x {array.height:.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
