#!/usr/bin/env python3
# ==============================================================================
# classe_switch.py   Layout of the lv switch under its hv cascode
# ==============================================================================

import argparse
import sys
from pathlib import Path

import klayout.db as db

from spokelay import checks, files, geometry, kit, ring, switch
from spokelay.switch import Strap
from spokelay.geometry import box, via_stack

CELL = "classe_switch"

# clearances (um)
ISOLATION      = 1.50      # NWell ring to substrate Activ
BUS_HEIGHT     = 4.00
TRUNK_GAP      = 1.70      # TopMetal1 space with margin


class SizesError(ValueError):
    pass


def read_sizes(path):
    sizes = files.load_toml(path, SizesError)
    needed = {
        "switch": ["device", "finger_width", "length", "fingers", "rows",
                   "gate_cap_ff_per_um", "gate_swing_v"],
        "cascode": ["device", "finger_width", "length", "fingers", "rows",
                    "gate_cap_ff_per_um", "gate_swing_v"],
        "drain": ["dc_ma", "rms_ma"],
        "trunks": ["slots"],
        "well": ["tie"],
    }
    names = {"device", "tie"}
    for table, keys in needed.items():
        if table not in sizes:
            raise SizesError(f"{path}: table [{table}] is missing")
        for key in keys:
            if key not in sizes[table]:
                raise SizesError(f"{path}: [{table}] has no '{key}'")
        for key, value in sizes[table].items():
            if key not in names and not isinstance(value, (int, float)):
                raise SizesError(f"{path}: [{table}] {key} = {value!r} is not a number")
    tie = sizes["well"]["tie"]
    if not isinstance(tie, str) or not tie.isidentifier() or tie in ("mid", "VSS", "G", "GC"):
        raise SizesError(f"{path}: [well] tie = {tie!r} must be D or a supply net of its own")
    if sizes["switch"]["device"] != "sg13_lv_nmos" or sizes["cascode"]["device"] != "sg13_hv_nmos":
        raise SizesError(f"{path}: the switch must be sg13_lv_nmos and the cascode sg13_hv_nmos")
    if sizes["trunks"]["slots"] % 2 or sizes["trunks"]["slots"] < 2:
        raise SizesError(f"{path}: trunk slots must be an even count of at least 2")
    return sizes


def specs(sizes):
    slots = sizes["trunks"]["slots"]
    drain = sizes["drain"]
    made = {}
    # even slots carry the mid node in both arrays
    for part, even in (("switch", "drain"), ("cascode", "source")):
        table = sizes[part]
        odd = "source" if even == "drain" else "drain"
        made[part] = switch.SwitchSpec(
            table["device"], float(table["finger_width"]), float(table["length"]),
            int(table["fingers"]), int(table["rows"]), float(drain["dc_ma"]),
            float(drain["rms_ma"]), float(table["gate_cap_ff_per_um"]),
            float(table["gate_swing_v"]),
            [even if slot % 2 == 0 else odd for slot in range(slots)])
    return made


def trunk(cell, layout, x0, x1, y0, y1):
    box(cell, layout, "Metal5", x0, y0, x1, y1)
    box(cell, layout, "TopMetal1", x0, y0, x1, y1)
    geometry.cut_array(cell, layout, "TopVia1", x0, y0, x1, y1)


def draw(sizes, workdir, generator="magic"):
    layout = db.Layout()
    layout.dbu = 0.001
    made = specs(sizes)
    top = layout.create_cell(CELL)

    lv = switch.build(layout, made["switch"], "switch_lv", workdir, generator, trunks=False)
    hv = switch.build(layout, made["cascode"], "cascode_hv", workdir, generator, trunks=False)
    x_left = max(lv.span[0], hv.span[0])
    x_right = min(lv.span[1], hv.span[1])
    switch.draw_trunks(layout, lv, x_left, x_right)
    switch.draw_trunks(layout, hv, x_left, x_right)

    # vertical plan: the isolated well's rings sit between the arrays
    lv_y = 0.0
    lv_top = lv_y + lv.height
    iso_margin = ring.TAP_GAP + ring.TAP_WIDTH + ring.WELL_GAP + ring.NWELL_WIDTH
    iso_activ_bottom = lv_top + ISOLATION + iso_margin
    hv_y = kit.snap(iso_activ_bottom - (switch.TAP_ZONE + switch.TAP_ACTIV[0]))
    hv_top = hv_y + hv.height
    iso_activ_top = hv_y + hv.height + switch.TAP_ACTIV[1]
    top.insert(db.DCellInstArray(lv.cell.cell_index(), db.DTrans(0, lv_y)))
    top.insert(db.DCellInstArray(hv.cell.cell_index(), db.DTrans(0, hv_y)))

    # isolated p-well: body tap on the mid node, NWell ring and nBuLay on the tie
    tie = sizes["well"]["tie"]
    guards = (hv.span[0] - 0.03, iso_activ_bottom, hv.span[1] + 0.03, iso_activ_top)
    iso = ring.isolated(layout, top, guards, body="mid", tie=tie, name="cascode")
    tgo = kit.TGO_EXTENSION + 0.03
    box(top, layout, "ThickGateOx", iso.body[0] - tgo, iso.body[1] - tgo,
        iso.body[2] + tgo, iso.body[3] + tgo)

    # outer substrate ring
    ring_x0, ring_x1 = iso.nwell[0], iso.nwell[2]
    left = min(lv.gate_bus[0], hv.gate_bus[0], ring_x0) - ring.OUTER_GAP - ring.TAP_WIDTH
    right = max(lv.span[1], ring_x1) + ring.OUTER_GAP + ring.TAP_WIDTH
    vss_bus = (lv_y - TRUNK_GAP - BUS_HEIGHT, lv_y - TRUNK_GAP)
    d_bus = (hv_top + TRUNK_GAP, hv_top + TRUNK_GAP + BUS_HEIGHT)
    outer_y0 = kit.snap(vss_bus[0] + (BUS_HEIGHT - ring.TAP_WIDTH) / 2)
    outer_y1 = kit.snap(d_bus[1] + ring.OUTER_GAP + ring.TAP_WIDTH)
    devices = (lv.span[0], lv_y + switch.TAP_ZONE + switch.TAP_ACTIV[0], guards[2], guards[3])
    substrate = ring.substrate_at(layout, top, (kit.snap(left), outer_y0, kit.snap(right), outer_y1),
                                  devices, net="VSS")
    rings = iso.records + [substrate]

    # strap table: arrays at their offsets
    records = []
    for array, tag, dy in ((lv, "switch", lv_y), (hv, "cascode", hv_y)):
        for index, strap in enumerate(array.straps):
            records.append(strap.record(f"{tag} {strap.net} {index}", 0.0, dy))

    # buses and trunk extensions
    bus_x0, bus_x1 = x_left, x_right
    total_ma = max(sizes["drain"]["dc_ma"], sizes["drain"]["rms_ma"])
    box(top, layout, "TopMetal1", bus_x0, vss_bus[0], bus_x1, vss_bus[1])
    box(top, layout, "TopMetal1", bus_x0, d_bus[0], bus_x1, d_bus[1])
    tie_y = (outer_y0 + ring.METAL_INSET, outer_y0 + ring.TAP_WIDTH - ring.METAL_INSET)
    ring_tie_y = (iso.tie[3] - ring.TAP_WIDTH + ring.METAL_INSET, iso.tie[3] - ring.METAL_INSET)
    body_y = (iso.body[1] + ring.METAL_INSET, iso.body[1] + ring.TAP_WIDTH - ring.METAL_INSET)
    extensions = []
    for slot, (x0, x1, kind) in enumerate(lv.trunk_x):
        if slot % 2 == 0:
            extensions.append(("mid", x0, x1, lv_y + lv.height, hv_y))
            via_stack(top, layout, "Metal1", "Metal5", x0, body_y[0], x1, body_y[1])
        else:
            extensions.append(("VSS", x0, x1, vss_bus[0], lv_y))
            via_stack(top, layout, "Metal1", "Metal5", x0, tie_y[0], x1, tie_y[1])
    for slot, (x0, x1, kind) in enumerate(hv.trunk_x):
        if slot % 2 == 1:
            extensions.append(("D", x0, x1, hv_top, d_bus[1]))
            if tie == "D":
                via_stack(top, layout, "Metal1", "Metal5", x0, ring_tie_y[0], x1, ring_tie_y[1])

    # an extension is rated for the larger current of the two trunks at its place
    trunk_ma = {}
    for strap in lv.straps + hv.straps:
        if strap.net.endswith(" trunk"):
            trunk_ma[strap.box[0]] = max(trunk_ma.get(strap.box[0], 0.0), strap.current_ma)
    for net, x0, x1, y0, y1 in extensions:
        trunk(top, layout, x0, x1, y0, y1)
        strap = Strap(f"{net} trunk extension", ["Metal5", "TopMetal1"], x1 - x0, trunk_ma[x0],
                      {}, (x0, y0, x1, y1), "y")
        records.append(strap.record(f"{net} trunk extension at x {x0:.2f}"))

    # buses are fed at their centre, so each half carries half the current
    for net, (y0, y1) in (("VSS", vss_bus), ("D", d_bus)):
        strap = Strap(f"{net} bus", ["TopMetal1"], y1 - y0, total_ma / 2, {},
                      (bus_x0, y0, bus_x1, y1), "x")
        if strap.capacity_ma() < strap.current_ma:
            raise switch.SwitchError(f"{net} bus of {y1 - y0:.2f} um carries {total_ma / 2:.1f} mA, "
                                     f"over its {strap.capacity_ma():.1f} mA limit")
        records.append(strap.record(f"{net} bus"))

    # pins
    geometry.label(top, layout, "TopMetal1", "D", (bus_x0 + bus_x1) / 2, sum(d_bus) / 2)
    geometry.label(top, layout, "TopMetal1", "VSS", (bus_x0 + bus_x1) / 2, sum(vss_bus) / 2)
    for array, name, y in ((lv, "G", lv_y), (hv, "GC", hv_y)):
        x0, y0, x1, y1 = array.gate_bus
        box(top, layout, "Metal3", x0, y + y0, x1, y + y1)
        geometry.label(top, layout, "Metal3", name, (x0 + x1) / 2, y + (y0 + y1) / 2)
    if tie != "D":
        geometry.label(top, layout, "Metal1", tie, (iso.tie[0] + iso.tie[2]) / 2, sum(ring_tie_y) / 2)

    # mid named on the body tap, for the isolbox of the extraction
    geometry.text(top, layout, "Metal1.text", "mid", (iso.body[0] + iso.body[2]) / 2, sum(body_y) / 2)

    return layout, top, {"switch": lv, "cascode": hv}, records, rings, [iso.well]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sizes")
    parser.add_argument("gds")
    parser.add_argument("--generator", default="magic", choices=["magic", "pcell"])
    args = parser.parse_args(argv)
    try:
        sizes = read_sizes(args.sizes)
        out = Path(args.gds)
        out.parent.mkdir(parents=True, exist_ok=True)
        layout, top, arrays, records, rings, wells = draw(sizes, out.parent / "devices",
                                                          args.generator)
    except (SizesError, switch.SwitchError, kit.KitError, ValueError) as error:
        print(f"classe_switch: {error}", file=sys.stderr)
        return 1
    layout.write(str(out))
    checks.write_table(out, CELL, "design/classe_pa/classe_switch.py", records)
    ring.write_table(out, CELL, "design/classe_pa/classe_switch.py", rings, wells)
    box_ = top.dbbox()
    print(f"classe_switch: {out} {box_.width():.2f} x {box_.height():.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
