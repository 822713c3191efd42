# ==============================================================================
# ring.py   Isolated NMOS guard ring and substrate ring
# ==============================================================================

import json
from dataclasses import dataclass, field
from pathlib import Path

from spokelay import geometry, kit
from spokelay.geometry import box


class RingError(ValueError):
    pass


# clearances (um), SG13G2 Layout Rules sections 5.1, 5.3 and 6.5
TAP_WIDTH   = 0.60      # Activ of a tap ring
TAP_GAP     = 0.40      # device Activ to the body tap (pSD.d 0.18, Activ space 0.21)
WELL_GAP    = 1.00      # body tap to NWell ring (nmosi.c 0.39, NW.f1 0.62)
NWELL_WIDTH = 2.00      # NWell and nBuLay ring (nmosi.d 0.62)
OUTER_GAP   = 1.50      # NWell ring to substrate tap (NW.f1 0.62, NBL.f 0.50)
PSD_OVER    = 0.03      # pSD.c1
METAL_INSET = 0.05
CUT_EDGE    = 0.40      # first contact from a ring corner
RECOG_SIZE  = 0.50      # isolbox recognition patch
RECOG_EDGE  = 0.10      # patch inside the outer NWell edge


@dataclass
class RingRecord:
    name: str
    net: str
    layers: list
    outer: tuple            # (x0, y0, x1, y1) um, outer edge of the band
    width: float            # um
    guards: tuple           # (x0, y0, x1, y1) um, what the ring must enclose

    def as_dict(self):
        return {"name": self.name, "net": self.net, "layers": list(self.layers),
                "outer": [round(v, 4) for v in self.outer], "width": round(self.width, 4),
                "guards": [round(v, 4) for v in self.guards]}


@dataclass
class Well:
    """The isolbox device of an isolated p-well, as the kit's LVS deck sees it."""
    name: str
    body: str               # isolated p-well, isolbox terminal isosub
    tie: str                # NWell and nBuLay, terminal NWell
    substrate: str          # terminal bn
    box: tuple              # nBuLay (x0, y0, x1, y1) um

    @property
    def length(self):
        return round(self.box[2] - self.box[0], 4)

    @property
    def width(self):
        return round(self.box[3] - self.box[1], 4)

    def as_dict(self):
        return {"name": self.name, "body": self.body, "tie": self.tie,
                "substrate": self.substrate, "box": [round(v, 4) for v in self.box],
                "l": self.length, "w": self.width}

    def spice(self, instance="XD1"):
        return (f"{instance} {self.body} {self.tie} {self.substrate} isolbox "
                f"l={self.length:g}u w={self.width:g}u")


@dataclass
class IsolatedRing:
    body: tuple             # outer edge of the body tap ring
    nwell: tuple            # outer edge of the NWell ring, also the nBuLay
    tie: tuple              # outer edge of the NWell tie
    well: Well = None
    records: list = field(default_factory=list)


def _band(cell, layout, name, x0, y0, x1, y1, width):
    if width <= 0 or x1 - x0 <= 2 * width or y1 - y0 <= 2 * width:
        raise RingError(f"{name} ring of {width:g} um does not fit in ({x0}, {y0}, {x1}, {y1})")
    box(cell, layout, name, x0, y0, x1, y0 + width)
    box(cell, layout, name, x0, y1 - width, x1, y1)
    box(cell, layout, name, x0, y0, x0 + width, y1)
    box(cell, layout, name, x1 - width, y0, x1, y1)


def tap_ring(cell, layout, outer, implant):
    """Activ, Cont and Metal1 band of TAP_WIDTH; pSD over it for a p+ tap."""
    x0, y0, x1, y1 = outer
    _band(cell, layout, "Activ", x0, y0, x1, y1, TAP_WIDTH)
    if implant:
        _band(cell, layout, "pSD", x0 - PSD_OVER, y0 - PSD_OVER, x1 + PSD_OVER, y1 + PSD_OVER,
              TAP_WIDTH + 2 * PSD_OVER)
    _band(cell, layout, "Metal1", x0 + METAL_INSET, y0 + METAL_INSET, x1 - METAL_INSET,
          y1 - METAL_INSET, TAP_WIDTH - 2 * METAL_INSET)
    rule = kit.VIA_RULES["Cont"]
    half, centre = rule["size"] / 2, TAP_WIDTH / 2
    for y in (y0 + centre, y1 - centre):
        for x in geometry.cut_positions(x0 + CUT_EDGE, x1 - CUT_EDGE, rule["size"], rule["space"], 0.0):
            box(cell, layout, "Cont", x - half, y - half, x + half, y + half)
    # side cuts start clear of the corner cuts of the top and bottom
    for x in (x0 + centre, x1 - centre):
        for y in geometry.cut_positions(y0 + TAP_WIDTH + rule["space"], y1 - TAP_WIDTH - rule["space"],
                                        rule["size"], rule["space"], 0.0):
            box(cell, layout, "Cont", x - half, y - half, x + half, y + half)


def _grow(outer, by):
    x0, y0, x1, y1 = outer
    return (kit.snap(x0 - by), kit.snap(y0 - by), kit.snap(x1 + by), kit.snap(y1 + by))


def _check_box(guards):
    if len(guards) != 4 or not all(isinstance(v, (int, float)) for v in guards):
        raise RingError(f"devices box {guards!r} is not (x0, y0, x1, y1)")
    x0, y0, x1, y1 = guards
    if not (x1 > x0 and y1 > y0):
        raise RingError(f"devices box {guards!r} is empty")


# ------------------------------------------------------------------------------
# Rings
# ------------------------------------------------------------------------------

def isolbox_marker(cell, layout, nwell_outer):
    """Recognition patch and text of the kit's isolbox device.

    The patch sits in the NWell band outside the n+ tie, because the kit's
    LVS deck no longer counts an n+ tie under Recog.diode as a well tap."""
    x0, y0, x1, _ = nwell_outer
    middle = kit.snap((x0 + x1) / 2)
    px0, px1 = kit.snap(middle - RECOG_SIZE / 2), kit.snap(middle + RECOG_SIZE / 2)
    py0 = kit.snap(y0 + RECOG_EDGE)
    box(cell, layout, "Recog.diode", px0, py0, px1, py0 + RECOG_SIZE)
    geometry.text(cell, layout, "TEXT", "isolbox", middle, py0 + RECOG_SIZE / 2)


def isolated(layout, cell, guards, body, tie, name="iso", substrate="VSS"):
    """Body tap ring, NWell ring with its tie, nBuLay and the isolbox marker
    around guards.

    guards is the extent of the Activ of the isolated devices. body is the
    net of the isolated p-well and tie the net of the NWell ring and
    nBuLay."""
    _check_box(guards)
    for net, what in ((body, "body"), (tie, "tie"), (substrate, "substrate")):
        if not isinstance(net, str) or not net.strip() or " " in net:
            raise RingError(f"{what} net {net!r} is not a net name")
    if tie == body:
        raise RingError(f"the tie and the body of well {name} are both on {tie}")
    body_outer = _grow(guards, TAP_GAP + TAP_WIDTH)
    tap_ring(cell, layout, body_outer, implant=True)

    nwell_outer = _grow(body_outer, WELL_GAP + NWELL_WIDTH)
    x0, y0, x1, y1 = nwell_outer
    _band(cell, layout, "NWell", x0, y0, x1, y1, NWELL_WIDTH)
    box(cell, layout, "nBuLay", x0, y0, x1, y1)
    tie_outer = _grow(nwell_outer, -(NWELL_WIDTH - TAP_WIDTH) / 2)
    tap_ring(cell, layout, tie_outer, implant=False)
    isolbox_marker(cell, layout, nwell_outer)

    records = [
        RingRecord(f"{name} body tap", body, ["Activ", "pSD", "Cont", "Metal1"], body_outer,
                   TAP_WIDTH, tuple(guards)),
        RingRecord(f"{name} NWell", tie, ["NWell", "nBuLay"], nwell_outer, NWELL_WIDTH,
                   tuple(guards)),
        RingRecord(f"{name} NWell tie", tie, ["Activ", "Cont", "Metal1"], tie_outer, TAP_WIDTH,
                   tuple(guards)),
    ]
    well = Well(name, body, tie, substrate, nwell_outer)
    return IsolatedRing(body_outer, nwell_outer, tie_outer, well, records)


def substrate(layout, cell, around, guards, net="VSS", name="substrate"):
    """p+ substrate tap ring whose inner edge clears around by OUTER_GAP."""
    _check_box(around)
    return substrate_at(layout, cell, _grow(around, OUTER_GAP + TAP_WIDTH), guards, net, name)


def substrate_at(layout, cell, outer, guards, net="VSS", name="substrate"):
    """p+ substrate tap ring with a given outer edge."""
    _check_box(guards)
    _check_box(outer)
    tap_ring(cell, layout, outer, implant=True)
    return RingRecord(f"{name} tap", net, ["Activ", "pSD", "Cont", "Metal1"], tuple(outer),
                      TAP_WIDTH, tuple(guards))


def write_table(gds, cell_name, generator, records, wells=()):
    """Ring table next to the GDS, read by the ring check and the extraction."""
    path = Path(gds).with_suffix(".rings.json")
    path.write_text(json.dumps({"cell": cell_name, "generator": generator,
                                "rings": [record.as_dict() for record in records],
                                "wells": [well.as_dict() for well in wells]}, indent=1)
                    + "\n")
    return path
