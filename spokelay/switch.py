# ==============================================================================
# switch.py   Multi-finger switch array with current-rated straps
# ==============================================================================

import math
from dataclasses import dataclass, field

import klayout.db as db

from spokelay import devices, files, geometry, kit
from spokelay.geometry import box, cut_array


class SwitchError(ValueError):
    pass


FREQUENCY = 2.45e9         # Hz


def gate_current_ma(cap_ff_per_um, width_um, swing_v, frequency=FREQUENCY):
    """RMS current of a gate of width_um swinging swing_v (amplitude) at frequency."""
    for value, what in ((cap_ff_per_um, "gate capacitance"), (width_um, "gate width"),
                        (swing_v, "gate swing"), (frequency, "frequency")):
        if not value > 0:
            raise SwitchError(f"{what} must be positive, got {value}")
    return 2 * math.pi * frequency * cap_ff_per_um * 1e-15 * width_um * swing_v / math.sqrt(2) * 1e3


@dataclass
class SwitchSpec:
    device: str
    finger_width: float        # um
    length: float              # um
    fingers: int               # whole array
    rows: int
    drain_dc_ma: float         # array total
    drain_rms_ma: float
    gate_cap_ff_per_um: float  # large-signal, per um of gate width
    gate_swing_v: float        # amplitude across the gate capacitance
    slots: list                # trunk type per slot, "drain" or "source"

    @property
    def gate_rms_ma(self):
        return gate_current_ma(self.gate_cap_ff_per_um, self.finger_width * self.fingers,
                               self.gate_swing_v)

    @property
    def fingers_per_row(self):
        return self.fingers // self.rows

    @property
    def row_size(self):
        return devices.MosSize(self.device, self.finger_width, self.length, self.fingers_per_row)

    def check(self):
        if self.rows < 1 or self.fingers % self.rows:
            raise SwitchError(f"{self.fingers} fingers do not split into {self.rows} equal rows")
        if self.fingers_per_row % 2:
            raise SwitchError(f"{self.fingers_per_row} fingers per row: the count must be even "
                              "so that both outer stripes are sources")
        if not self.slots or any(s not in ("drain", "source") for s in self.slots):
            raise SwitchError("trunk slots must name drain or source")
        for kind in ("drain", "source"):
            if kind not in self.slots:
                raise SwitchError(f"no {kind} trunk slot")
        for value, what in ((self.drain_dc_ma, "DC current"), (self.drain_rms_ma, "RMS current"),
                            (self.gate_cap_ff_per_um, "gate capacitance"),
                            (self.gate_swing_v, "gate swing")):
            if not value > 0:
                raise SwitchError(f"{what} must be positive, got {value}")
        devices.check_size(self.row_size)
        return self


# [array] table of a sizes file
SPEC_KEYS = {"device": str, "finger_width": float, "length": float, "fingers": int, "rows": int,
             "gate_cap_ff_per_um": float, "gate_swing_v": float, "drain_dc_ma": float,
             "drain_rms_ma": float, "slots": int}


def read_spec(path):
    """SwitchSpec of a sizes file, its trunk slots alternating from a drain."""
    table = files.section(path, "array", SPEC_KEYS)
    slots = ["drain" if slot % 2 == 0 else "source" for slot in range(table["slots"])]
    return SwitchSpec(table["device"], table["finger_width"], table["length"], table["fingers"],
                      table["rows"], table["drain_dc_ma"], table["drain_rms_ma"],
                      table["gate_cap_ff_per_um"], table["gate_swing_v"], slots)


def _moved(box, dx, dy):
    x0, y0, x1, y1 = box
    return [round(x0 + dx, 4), round(y0 + dy, 4), round(x1 + dx, 4), round(y1 + dy, 4)]


@dataclass
class Joint:
    """Cuts where a strap's current crosses from one metal to the next."""
    name: str
    cut: str
    box: tuple                 # overlap of the two metals that holds the cuts
    count: int                 # cuts drawn
    current_ma: float

    def record(self, dx=0.0, dy=0.0):
        return {"name": self.name, "cut": self.cut, "box": _moved(self.box, dx, dy),
                "current_ma": round(self.current_ma, 4)}


@dataclass
class Strap:
    """One current-carrying piece, for the strap table and the strap check."""
    net: str
    layers: list
    width: float
    current_ma: float
    cuts: dict = field(default_factory=dict)
    box: tuple = None          # x0, y0, x1, y1 in the array cell
    axis: str = "y"            # direction of the current
    joints: list = field(default_factory=list)

    def join(self, name, cut, box, count, current_ma=None):
        """Adds a joint; it carries the whole strap current unless told."""
        current = self.current_ma if current_ma is None else current_ma
        self.joints.append(Joint(name, cut, tuple(box), count, current))
        self.cuts[cut] = self.cuts.get(cut, 0) + count

    def record(self, name, dx=0.0, dy=0.0):
        """Row of the strap table, moved by an instance offset."""
        return {"name": name, "layers": list(self.layers), "axis": self.axis,
                "box": _moved(self.box, dx, dy), "current_ma": round(self.current_ma, 4),
                "cuts": sorted(self.cuts), "joints": [joint.record(dx, dy) for joint in self.joints]}

    def capacity_ma(self):
        return sum(kit.line_limit_ma(metal, self.width_of(metal)) for metal in self.layers)

    def width_of(self, metal):
        return self.width[metal] if isinstance(self.width, dict) else self.width


@dataclass
class SwitchArray:
    cell: db.Cell
    spec: SwitchSpec
    width: float
    height: float
    trunk_x: list              # (x0, x1, kind) per slot
    tap_y: list                # (y0, y1) Metal1 of each tap stripe
    gate_bus: tuple            # x0, y0, x1, y1
    straps: list
    bands: list                # (kind, y0, y1) of the Metal4 bands
    span: tuple                # x0, x1 of the stripes
    stripe_x: dict             # stripe centres per kind
    stripe_ma: dict            # current of one stripe per kind
    band_x: tuple              # x0, x1 of the Metal4 bands

    def subcircuit(self, name):
        lines = [f".subckt {name} D G S B"]
        for row in range(self.spec.rows):
            lines.append(devices.spice_line(f"row{row}", self.spec.row_size, "D", "G", "S", "B"))
        lines.append(".ends")
        return "\n".join(lines) + "\n"


def strap_width_for(current_ma, m1_width, pitch, kind="drain"):
    """Metal2 and Metal3 width over a Metal1 stripe for its current."""
    room = kit.snap(pitch - kit.METAL_RULES["Metal2"]["wide_space"])
    need = current_ma - kit.line_limit_ma("Metal1", m1_width)
    width = kit.METAL_RULES["Metal2"]["width"]
    while 2 * kit.line_limit_ma("Metal2", width) < need - 1e-9:
        width = kit.snap(width + kit.GRID)
        if width > room:
            raise SwitchError(
                f"{kind} stripe carries {current_ma:.3f} mA but Metal1 to Metal3 "
                f"straps fit only {room:.3f} um at a {pitch:.3f} um finger pitch")
    # at least the Metal1 stripe, for the Via1 column
    return kit.snap(min(max(width, m1_width), room))


def check_cuts(strap, where):
    for joint in strap.joints:
        limit = joint.count * kit.CUT_CURRENT_MA[joint.cut]
        if limit < joint.current_ma:
            raise SwitchError(f"{strap.net} {where}, {joint.name}: {joint.count} {joint.cut} carry "
                              f"{limit:.2f} mA, under its {joint.current_ma:.2f} mA")


def check_strap(strap, where):
    """Cuts and metal of one strap against its current."""
    check_cuts(strap, where)
    if strap.capacity_ma() < strap.current_ma - 1e-9:
        raise SwitchError(f"{strap.net} {where} carries {strap.current_ma:.2f} mA, "
                          f"over its {strap.capacity_ma():.2f} mA limit")


# ------------------------------------------------------------------------------
# Fixed offsets around a row (um)
# ------------------------------------------------------------------------------

TAP_ZONE = 0.96          # below each row: tap stripe and clearances
TAP_ACTIV = (-0.62, -0.22)
TAP_METAL = (-0.55, -0.29)
TAP_PAD = (-0.60, -0.24)
BAND_GAP = 0.30
GATE_BUS_SPACE = 0.50    # least gap from the bus to the array
RISER_CLEARANCE = 0.25   # riser cuts to the bus and bar cut arrays
MIN_BAND = 0.50
GATE_LAYERS = ["Metal2", "Metal3", "Metal4"]
GATE_VIAS = ["Via2", "Via3"]
STACK_JOINTS = {"Via2": "Metal2 to Metal3", "Via3": "Metal3 to Metal4"}


def _device_geometry(layout, cell):
    """Stripe centres, gate bars and their Via1 counts of one device cell."""
    activ = db.Region(cell.begin_shapes_rec(geometry.layer(layout, "Activ"))).merged().bbox()
    metal1 = db.Region(cell.begin_shapes_rec(geometry.layer(layout, "Metal1"))).merged()
    metal2 = db.Region(cell.begin_shapes_rec(geometry.layer(layout, "Metal2"))).merged()
    via1 = db.Region(cell.begin_shapes_rec(geometry.layer(layout, "Via1")))
    dbu = layout.dbu
    stripes = sorted((p.bbox().center().x * dbu, p.bbox().width() * dbu)
                     for p in metal1.each() if p.bbox().height() > activ.height() / 2)
    wide = [p.bbox() for p in metal2.each() if p.bbox().width() > activ.width() / 2]
    bars = sorted((b.bottom * dbu, b.top * dbu, b.left * dbu, b.right * dbu) for b in wide)
    if len(bars) != 2:
        raise SwitchError(f"{cell.name}: expected two gate bars on Metal2, found {len(bars)}")
    return {
        "stripes": stripes,
        "bars": bars,
        "bar_via1": [(via1 & db.Region(b)).count() for b in sorted(wide, key=lambda b: b.bottom)],
        "bbox": cell.dbbox(),
    }


def gate_strap_width(current_ma, minimum):
    """Width of the Metal2 to Metal4 strap over a gate bar and its riser.

    The riser has no Metal1, so the three strap metals carry the whole
    current alone and the bar's own Metal1 is margin."""
    width = minimum
    while len(GATE_LAYERS) * kit.line_limit_ma("Metal2", width) < current_ma - 1e-9:
        width = kit.snap(width + kit.GRID)
    return width


def riser_length(current_ma, width):
    """Riser from the gate bus to a bar, long enough for its cuts."""
    rule = kit.VIA_RULES["Via2"]
    enclosure = max(rule["below"], rule["above"])
    rows = len(geometry.cut_positions(0.0, width, rule["size"], rule["space"], enclosure))
    if rows == 0:
        raise SwitchError(f"no Via2 fits across a {width:.3f} um gate riser")
    need = max(kit.cuts_for_current(cut, current_ma) for cut in GATE_VIAS)
    columns = -(-need // rows)
    span = (columns - 1) * (rule["size"] + rule["space"]) + rule["size"] + 2 * enclosure
    return kit.snap_up(span + 2 * RISER_CLEARANCE + kit.GRID)


def build(layout, spec, name, workdir, generator="magic", trunks=True):
    """Draws the array in a new cell and returns a SwitchArray."""
    spec.check()
    top = layout.create_cell(name)
    device = devices.device_cell(layout, spec.row_size, workdir, generator)
    geo = _device_geometry(layout, device)
    stripes = geo["stripes"]
    expected = spec.fingers_per_row + 1
    if len(stripes) != expected:
        raise SwitchError(f"{device.name}: {len(stripes)} source/drain stripes, expected {expected}")

    pitch = stripes[1][0] - stripes[0][0]

    # gate bars: each carries half its row's gate current at the feed end
    bar_ma = spec.gate_rms_ma / spec.rows / 2
    bar_metal2 = min(top_bar - bottom_bar for bottom_bar, top_bar, _, _ in geo["bars"])
    gate_width = gate_strap_width(bar_ma, bar_metal2)
    bottom_bar, top_bar = geo["bars"]
    gate_y = [(bottom_bar[0], kit.snap(bottom_bar[0] + gate_width)),
              (kit.snap(top_bar[1] - gate_width), top_bar[1])]
    space = kit.METAL_RULES["Metal2"]["wide_space"] + 0.01
    strap_y0 = kit.snap(gate_y[0][1] + space)
    strap_y1 = kit.snap(gate_y[1][0] - space)
    if (strap_y1 - strap_y0 - BAND_GAP) / 2 < MIN_BAND:
        raise SwitchError(f"gate straps of {gate_width:.3f} um for {bar_ma:.2f} mA leave no room "
                          f"for the drain and source bands of a {spec.finger_width} um finger")
    row_height = geo["bbox"].height()
    row_pitch = kit.snap(row_height + TAP_ZONE)

    # an inner stripe serves two fingers, an outer source stripe one
    shared = spec.fingers // 2
    stripe_ma = {kind: max(spec.drain_dc_ma, spec.drain_rms_ma) / shared
                 for kind in ("drain", "source")}

    # strap width per stripe: Metal1 of the device plus Metal2 and Metal3
    m1_width = min(w for _, w in stripes)
    straps = []
    strap_width = {}
    for kind in ("drain", "source"):
        strap_width[kind] = strap_width_for(stripe_ma[kind], m1_width, pitch, kind)

    # rows
    for row in range(spec.rows):
        y = row * row_pitch + TAP_ZONE
        top.insert(db.DCellInstArray(device.cell_index(), db.DTrans(0, y)))
        band_split = (strap_y0 + strap_y1) / 2
        bands = {
            "source": (y + strap_y0, y + band_split - BAND_GAP / 2),
            "drain": (y + band_split + BAND_GAP / 2, y + strap_y1),
        }
        for index, (x, _) in enumerate(stripes):
            kind = "source" if index % 2 == 0 else "drain"
            half = strap_width[kind] / 2
            y0, y1 = y + strap_y0, y + strap_y1
            box(top, layout, "Metal2", x - half, y0, x + half, y1)
            box(top, layout, "Metal3", x - half, y0, x + half, y1)
            via1 = cut_array(top, layout, "Via1", x - half, y0, x + half, y1, side=0.01)
            via2 = cut_array(top, layout, "Via2", x - half, y0, x + half, y1, side=0.01)
            band = bands[kind]
            via3 = cut_array(top, layout, "Via3", x - half, band[0], x + half, band[1], side=0.01)
            strap = Strap(f"{kind}", ["Metal1", "Metal2", "Metal3"],
                          {"Metal1": m1_width, "Metal2": strap_width[kind],
                           "Metal3": strap_width[kind]},
                          stripe_ma[kind], {}, (x - half, y0, x + half, y1), "y")
            strap.join("Metal1 to Metal2", "Via1", strap.box, via1)
            strap.join("Metal2 to Metal3", "Via2", strap.box, via2)
            strap.join(f"to the {kind} band", "Via3", (x - half, band[0], x + half, band[1]), via3)
            check_cuts(strap, f"row {row} stripe {index}")
            straps.append(strap)
        x_left = stripes[0][0] - strap_width["source"] / 2
        x_right = stripes[-1][0] + strap_width["source"] / 2
        for kind, (b0, b1) in bands.items():
            box(top, layout, "Metal4", x_left, b0, x_right, b1)

        # gate bar straps
        for side, ((g0, g1), bar) in enumerate(zip(gate_y, geo["bars"])):
            x0, x1 = bar[2], bar[3]
            for metal in GATE_LAYERS:
                box(top, layout, metal, x0, y + g0, x1, y + g1)
            strap = Strap("gate bar", list(GATE_LAYERS), gate_width, bar_ma, {},
                          (x0, y + g0, x1, y + g1), "x")
            strap.join("to the device bar", "Via1", strap.box, geo["bar_via1"][side])
            for cut in GATE_VIAS:
                strap.join(STACK_JOINTS[cut], cut, strap.box,
                           cut_array(top, layout, cut, x0, y + g0, x1, y + g1))
            check_strap(strap, f"of row {row}, side {side},")
            straps.append(strap)

    array_left = min(geo["bbox"].left, stripes[0][0] - strap_width["source"] / 2)
    array_right = max(geo["bbox"].right, stripes[-1][0] + strap_width["source"] / 2)
    height = spec.rows * row_pitch + TAP_ZONE

    # taps below every row and above the last
    tap_y = []
    for tap in range(spec.rows + 1):
        y = tap * row_pitch + TAP_ZONE
        box(top, layout, "Activ", array_left, y + TAP_ACTIV[0], array_right, y + TAP_ACTIV[1])
        box(top, layout, "pSD", array_left - 0.03, y + TAP_ACTIV[0] - 0.03,
            array_right + 0.03, y + TAP_ACTIV[1] + 0.03)
        box(top, layout, "Metal1", array_left + 0.02, y + TAP_METAL[0],
            array_right - 0.02, y + TAP_METAL[1])
        rule = kit.VIA_RULES["Cont"]
        for x in geometry.cut_positions(array_left, array_right, rule["size"], 0.20, 0.10):
            box(top, layout, "Cont", x - 0.08, y - 0.50, x + 0.08, y - 0.34)
        tap_y.append((y + TAP_METAL[0], y + TAP_METAL[1]))

    stripe_x = {"drain": [], "source": []}
    for index, (x, _) in enumerate(stripes):
        stripe_x["source" if index % 2 == 0 else "drain"].append(x)
    bands = []
    for row in range(spec.rows):
        y = row * row_pitch + TAP_ZONE
        band_split = (strap_y0 + strap_y1) / 2
        bands.append(("source", y + strap_y0, y + band_split - BAND_GAP / 2))
        bands.append(("drain", y + band_split + BAND_GAP / 2, y + strap_y1))

    # gate bus on the left and a riser to every bar, Metal2 to Metal4
    bar_x0 = min(bar[2] for bar in geo["bars"])
    riser = riser_length(bar_ma, gate_width)
    bus_width = kit.snap(max(kit.width_for_current("Metal2", spec.gate_rms_ma / len(GATE_LAYERS)), 0.5))
    bus_x1 = kit.snap(min(array_left - GATE_BUS_SPACE, bar_x0 - riser))
    bus_x0 = kit.snap(bus_x1 - bus_width)
    for row in range(spec.rows):
        y = row * row_pitch + TAP_ZONE
        for side, (g0, g1) in enumerate(gate_y):
            for metal in GATE_LAYERS:
                box(top, layout, metal, bus_x0, y + g0, bar_x0 + 0.3, y + g1)
            strap = Strap("gate riser", list(GATE_LAYERS), gate_width, bar_ma, {},
                          (bus_x1, y + g0, bar_x0, y + g1), "x")
            for cut in GATE_VIAS:
                strap.join(STACK_JOINTS[cut], cut, strap.box,
                           cut_array(top, layout, cut, bus_x1 + RISER_CLEARANCE, y + g0,
                                     bar_x0 - RISER_CLEARANCE, y + g1))
            check_strap(strap, f"of row {row}, side {side},")
            straps.append(strap)
    bus_y0 = TAP_ZONE + gate_y[0][0]
    bus_y1 = (spec.rows - 1) * row_pitch + TAP_ZONE + gate_y[1][1]
    for metal in GATE_LAYERS:
        box(top, layout, metal, bus_x0, bus_y0, bus_x1, bus_y1)
    strap = Strap("gate bus", list(GATE_LAYERS), bus_width, spec.gate_rms_ma, {},
                  (bus_x0, bus_y0, bus_x1, bus_y1), "y")
    for cut in GATE_VIAS:
        strap.join(STACK_JOINTS[cut], cut, strap.box,
                   cut_array(top, layout, cut, bus_x0, bus_y0, bus_x1, bus_y1))
    check_strap(strap, "of the array")
    straps.append(strap)
    array = SwitchArray(top, spec, array_right - bus_x0, height, [], tap_y,
                        (bus_x0, bus_y0, bus_x1, bus_y1), straps, bands, (array_left, array_right),
                        stripe_x, stripe_ma, (x_left, x_right))
    if trunks:
        draw_trunks(layout, array, array_left, array_right)
    return array


def draw_trunks(layout, array, x_left, x_right):
    """Metal5 and TopMetal1 trunks over every row, one per slot."""
    spec = array.spec
    top = array.cell
    height = array.height
    slot_pitch = (x_right - x_left) / len(spec.slots)
    trunk_width = kit.snap(slot_pitch - kit.METAL_RULES["TopMetal1"]["space"] - 0.1)
    if trunk_width < kit.METAL_RULES["TopMetal1"]["width"]:
        raise SwitchError(f"{len(spec.slots)} trunk slots leave {trunk_width:.2f} um per trunk, "
                          "under the TopMetal1 minimum width")
    for slot, kind in enumerate(spec.slots):
        x0 = kit.snap(x_left + slot * slot_pitch + (slot_pitch - trunk_width) / 2)
        array.trunk_x.append((x0, kit.snap(x0 + trunk_width), kind))

    # current each band feeds each trunk of its kind; the two outer source
    # stripes serve one finger each, so they carry half a stripe current
    ends = (min(array.stripe_x["source"]), max(array.stripe_x["source"]))
    feeds = {}
    for band, (kind, _, _) in enumerate(array.bands):
        stripes = [(x, array.stripe_ma[kind] / (2 if x in ends else 1))
                   for x in array.stripe_x[kind]]
        slots = [slot for slot, (_, _, k) in enumerate(array.trunk_x) if k == kind]
        shares = trunk_shares(stripes, [array.trunk_x[slot][:2] for slot in slots])
        feeds.update({(band, slot): share for slot, share in zip(slots, shares)})

    # End trunks also take the stripes beyond them and stripes do not fall
    # evenly between trunks, so a trunk is rated for the larger of its even
    # share and what its bands feed it.
    count = {kind: spec.slots.count(kind) for kind in ("drain", "source")}
    band_via4 = {}
    for slot, (x0, x1, kind) in enumerate(array.trunk_x):
        fed = sum(share for (_, fed_slot), share in feeds.items() if fed_slot == slot)
        current = max(max(spec.drain_dc_ma, spec.drain_rms_ma) / count[kind], fed)
        strap = Strap(f"{kind} trunk", ["Metal5", "TopMetal1"], trunk_width, current, {},
                      (x0, 0, x1, height), "y")
        if strap.capacity_ma() < current:
            raise SwitchError(f"{kind} trunk of {trunk_width:.2f} um carries {current:.1f} mA, "
                              f"over its {strap.capacity_ma():.1f} mA limit")
        box(top, layout, "Metal5", x0, 0, x1, height)
        box(top, layout, "TopMetal1", x0, 0, x1, height)
        strap.join("Metal5 to TopMetal1", "TopVia1", strap.box,
                   cut_array(top, layout, "TopVia1", x0, 0, x1, height))
        for band, (band_kind, b0, b1) in enumerate(array.bands):
            if band_kind == kind:
                band_via4[band, slot] = cut_array(top, layout, "Via4", x0, b0, x1, b1)
        check_cuts(strap, f"slot {slot}")
        array.straps.append(strap)

        # body taps join the source trunks
        if kind == "source":
            for y0, y1 in array.tap_y:
                pad0, pad1 = y0 - 0.05, y1 + 0.05
                via1 = cut_array(top, layout, "Via1", x0, y0, x1, y1, side=0.01, axis="y")
                if via1 == 0:
                    raise SwitchError("no Via1 fits on a tap stripe")
                for metal in ("Metal2", "Metal3", "Metal4"):
                    box(top, layout, metal, x0, pad0, x1, pad1)
                for cut in ("Via2", "Via3", "Via4"):
                    cut_array(top, layout, cut, x0, pad0, x1, pad1, side=0.05, axis="y")

    # Metal4 bands carry stripe current sideways to the nearest trunk
    for band, (kind, b0, b1) in enumerate(array.bands):
        trunks = [(x0, x1) for x0, x1, k in array.trunk_x if k == kind]
        current = band_current(array.stripe_x[kind], array.stripe_ma[kind], trunks)
        strap = Strap(f"{kind} band", ["Metal4"], kit.snap(b1 - b0), current, {},
                      (array.band_x[0], b0, array.band_x[1], b1), "x")
        if strap.capacity_ma() < current:
            raise SwitchError(f"{kind} band of {b1 - b0:.2f} um carries {current:.2f} mA, "
                              f"over its {strap.capacity_ma():.2f} mA limit")
        for slot, (x0, x1, trunk_kind) in enumerate(array.trunk_x):
            if trunk_kind == kind and feeds[band, slot] > 0:
                strap.join(f"to the {kind} trunk at x {x0:.2f}", "Via4", (x0, b0, x1, b1),
                           band_via4[band, slot], feeds[band, slot])
        check_cuts(strap, f"at y {b0:.2f}")
        array.straps.append(strap)


def band_current(stripes, stripe_ma, trunks):
    """Largest current in a band: stripes between trunks split at the midpoint."""
    trunks = sorted(trunks)
    if not trunks:
        raise SwitchError("a band has no trunk of its kind")
    worst = 0.0
    edges = [(float("-inf"), trunks[0][0])]
    edges += [(trunks[i][1], trunks[i + 1][0]) for i in range(len(trunks) - 1)]
    edges += [(trunks[-1][1], float("inf"))]
    for low, high in edges:
        inside = [x for x in stripes if low < x < high]
        if low == float("-inf") or high == float("inf"):
            worst = max(worst, len(inside) * stripe_ma)
            continue
        middle = (low + high) / 2
        left = sum(1 for x in inside if x <= middle)
        worst = max(worst, left * stripe_ma, (len(inside) - left) * stripe_ma)
    return worst


def trunk_shares(stripes, trunks):
    """Current that each trunk takes from one band, in the order given.

    stripes holds (x, current) per stripe. A trunk takes the stripes under
    it, the stripes between it and its neighbours up to the midpoint, and
    every stripe beyond it at the band ends, as band_current splits them."""
    if not trunks:
        raise SwitchError("a band has no trunk of its kind")
    order = sorted(range(len(trunks)), key=lambda index: trunks[index])
    shares = [0.0] * len(trunks)
    for x, current in stripes:
        nearest = order[0]
        for left, right in zip(order, order[1:]):
            if x > (trunks[left][1] + trunks[right][0]) / 2:
                nearest = right
        shares[nearest] += current
    return shares
