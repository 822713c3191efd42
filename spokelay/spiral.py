# ==============================================================================
# spiral.py   Symmetric spiral inductors on TopMetal2
# ==============================================================================

import math
from dataclasses import dataclass, field

import klayout.db as db

from spokelay import kit


class SpiralError(ValueError):
    pass


SHAPES = ("octagon", "square")
TAN = math.tan(math.pi / 8)        # chamfer of a regular octagon

MARGIN = 15.0       # um, IND beyond the outer turn, crossed by the leads
LEAD_OUT = 1.0      # um, lead past the IND edge, where the pins sit
MAX_TURNS = 8
NOFILL_MAX_UM = {"GatPoly": 400.0}    # GFil.i, largest side of one nofill shape
NOFILL_TILE = 390.0     # um, tiles of a larger nofill
NOFILL_GAP = 1.0        # um, between tiles, too narrow for a filler
NM = 1000           # dbu per um
STEP = round(kit.GRID * NM)


def nm(value_um):
    return round(value_um * NM)


def up(value_nm):
    """Round up to the drawing grid, in nm."""
    return int(math.ceil(value_nm / STEP - 1e-9)) * STEP


def on_grid(value_nm):
    return int(round(value_nm / STEP)) * STEP


# ------------------------------------------------------------------------------
# Request
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class SpiralSpec:
    width: float            # um, track width w
    space: float            # um, track space s
    inner: float            # um, inner diameter d across the flats
    turns: int              # nr_r
    shape: str = "octagon"
    current_ma: float = 0.0  # larger of DC and RMS, 0 where not rated

    @property
    def name(self):
        text = [f"{self.shape[:3]}", f"w{self.width:g}", f"s{self.space:g}",
                f"d{self.inner:g}", f"n{self.turns}"]
        return "spiral_" + "_".join(part.replace(".", "p") for part in text)


@dataclass
class Ring:
    index: int              # 0 is the outer turn
    inner_half: int         # nm, half inner diameter across the flats
    inner_chamfer: int      # nm, where the inner edge leaves the flat
    outer_half: int
    outer_chamfer: int


@dataclass
class Crossing:
    outer: int              # ring index of the outer turn
    side: int               # +1 top, -1 bottom
    vias: int               # TopVia2 cuts on each landing


@dataclass
class SpiralGeometry:
    spec: SpiralSpec
    width: float            # um, as drawn
    space: float
    inner: float
    turns: int
    outer: float            # um, outer diameter across the flats
    ind_half: float         # um, half size of the IND marker
    rings: list = field(default_factory=list)
    crossings: list = field(default_factory=list)
    pins: dict = field(default_factory=dict)   # name -> (x, y) um, on the lead end
    tm2_area: float = 0.0   # um2 inside IND
    tm1_area: float = 0.0
    cell: object = None


# ------------------------------------------------------------------------------
# Rules
# ------------------------------------------------------------------------------

def check(spec):
    """Snapped (w, s, d) in nm, or SpiralError where a rule breaks."""
    if spec.shape not in SHAPES:
        raise SpiralError(f"shape '{spec.shape}' is not one of {', '.join(SHAPES)}")
    for value, what in ((spec.width, "width"), (spec.space, "space"), (spec.inner, "inner diameter")):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise SpiralError(f"{what} must be a positive number, got {value!r}")
    if not isinstance(spec.turns, int) or isinstance(spec.turns, bool):
        raise SpiralError(f"turns must be a whole number, got {spec.turns!r}")
    if not 1 <= spec.turns <= MAX_TURNS:
        raise SpiralError(f"{spec.turns} turns is outside 1 to {MAX_TURNS}")
    if not spec.current_ma >= 0:
        raise SpiralError(f"current must not be negative, got {spec.current_ma!r}")

    # half-widths land on the grid
    width, space, inner = (int(round(nm(v) / (2 * STEP))) * 2 * STEP
                           for v in (spec.width, spec.space, spec.inner))
    tm2 = kit.METAL_RULES["TopMetal2"]
    if width < nm(tm2["width"]):
        raise SpiralError(f"width {width / NM:g} um is under the TopMetal2 minimum of "
                          f"{tm2['width']:g} um (TM2.a)")
    if width > nm(kit.SLIT_FREE_WIDTH):
        raise SpiralError(f"width {width / NM:g} um needs slits past {kit.SLIT_FREE_WIDTH:g} um "
                          f"(Slt.c), which the generator does not draw")
    if space < nm(tm2["space"]):
        raise SpiralError(f"space {space / NM:g} um is under the TopMetal2 minimum of "
                          f"{tm2['space']:g} um (TM2.b)")

    if spec.current_ma > 0:
        for metal in ("TopMetal2", "TopMetal1"):
            limit = kit.line_limit_ma(metal, width / NM)
            if spec.current_ma > limit + 1e-9:
                raise SpiralError(f"{spec.current_ma:g} mA exceeds the {limit:g} mA of a "
                                  f"{width / NM:g} um {metal} track")
    return width, space, inner


# ------------------------------------------------------------------------------
# Shapes
# ------------------------------------------------------------------------------

def outline(half, chamfer, shape):
    if shape == "square":
        return db.Polygon(db.Box(-half, -half, half, half))
    a, h = chamfer, half
    points = [(a, h), (h, a), (h, -a), (a, -h), (-a, -h), (-h, -a), (-h, a), (-a, h)]
    return db.Polygon([db.Point(x, y) for x, y in points])


def step(x0, x1, y_left, y_right, half, bend, reach):
    """Track that steps by 45 degrees between two levels about x = 0.

    The centreline bends at x = -reach and x = +reach; bend is the miter
    offset of each corner, rounded up so the slanted part keeps its width."""
    if y_right < y_left:
        upper = [(x0, y_left + half), (-reach + bend, y_left + half),
                 (reach + bend, y_right + half), (x1, y_right + half)]
        lower = [(x1, y_right - half), (reach - bend, y_right - half),
                 (-reach - bend, y_left - half), (x0, y_left - half)]
    else:
        upper = [(x0, y_left + half), (-reach - bend, y_left + half),
                 (reach - bend, y_right + half), (x1, y_right + half)]
        lower = [(x1, y_right - half), (reach + bend, y_right - half),
                 (-reach + bend, y_left - half), (x0, y_left - half)]
    return db.Polygon([db.Point(x, y) for x, y in upper + lower])


def mirror_y(polygon):
    return polygon.transformed(db.Trans(db.Trans.M0, 0, 0))


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

def via_rows(extent):
    rule = kit.VIA_RULES["TopVia2"]
    size, space, enclose = (nm(rule[k]) for k in ("size", "space", "above"))
    return max(0, (extent - 2 * enclose + space) // (size + space))


def via_box(cell, layer, x0, y0, x1, y1):
    """TopVia2 array centred in a landing; returns the count."""
    rule = kit.VIA_RULES["TopVia2"]
    size, space = nm(rule["size"]), nm(rule["space"])
    columns, rows = via_rows(x1 - x0), via_rows(y1 - y0)
    pitch = size + space
    left = on_grid((x0 + x1 - (columns * pitch - space)) / 2)
    bottom = on_grid((y0 + y1 - (rows * pitch - space)) / 2)
    for column in range(columns):
        for row in range(rows):
            x, y = left + column * pitch, bottom + row * pitch
            cell.shapes(layer).insert(db.Box(x, y, x + size, y + size))
    return columns * rows


def draw(layout, spec, name=None):
    """Draws the spiral into a new cell of layout and returns its geometry."""
    width, space, inner = check(spec)
    turns = spec.turns
    pitch = width + space
    half = width // 2
    if layout.dbu != 0.001:
        raise SpiralError(f"layout dbu must be 0.001 um, got {layout.dbu}")

    # rings, innermost first, so each chamfer keeps width and space on the slant
    chamfer_width, chamfer_space = up(width * TAN), up(space * TAN)
    rings = []
    inner_half = inner // 2
    inner_chamfer = on_grid(inner_half * TAN)
    for index in reversed(range(turns)):
        rings.append(Ring(index, inner_half, inner_chamfer,
                          inner_half + width, inner_chamfer + chamfer_width))
        inner_half += width + space
        inner_chamfer += chamfer_width + chamfer_space
    rings.reverse()
    if spec.shape == "square":
        for ring in rings:
            ring.inner_chamfer, ring.outer_chamfer = ring.inner_half, ring.outer_half

    # crossing: TopMetal2 slant inside, landings of the TopMetal1 slant beyond
    reach = pitch // 2
    bend = up(width * TAN / 2)
    rule = kit.VIA_RULES["TopVia2"]
    rows = via_rows(width)
    if rows == 0:
        raise SpiralError(f"no TopVia2 fits across a {width / NM:g} um track")

    # square landings, longer where the current needs more cuts
    columns = rows
    if spec.current_ma > 0:
        columns = max(rows, -(-kit.cuts_for_current("TopVia2", spec.current_ma) // rows))
    landing = columns * (nm(rule["size"]) + nm(rule["space"])) - nm(rule["space"]) \
        + 2 * nm(rule["above"])
    clear = up(max(space * math.sqrt(2) + width + bend - reach, reach + bend))

    # every crossing and the port gap sit on a straight flat
    need = clear + landing
    for outer in range(turns - 1):
        flat = rings[outer + 1].inner_chamfer
        if need > flat:
            raise SpiralError(
                f"{turns} turns do not fit: the crossing between turns {outer + 1} and "
                f"{outer + 2} needs a flat of {2 * need / NM:g} um, the inner turn has "
                f"{2 * flat / NM:g} um; raise the inner diameter")
    if space // 2 + width > rings[0].inner_chamfer:
        raise SpiralError(f"the leads need a flat of {(space + 2 * width) / NM:g} um on the "
                          f"outer turn, it has {2 * rings[0].inner_chamfer / NM:g} um")

    cell = layout.create_cell(name or spec.name)
    layer = {key: layout.layer(*kit.LAYERS[key]) for key in
             ("TopMetal2", "TopMetal2.pin", "TopMetal2.text", "TopMetal1", "TopVia2",
              "IND", "IND.pin", "IND.text", "TEXT", "PWell.block", "NoRCX")}

    # turns, each split where it crosses or meets the leads
    tm2 = db.Region()
    tm1 = db.Region()
    crossings = []
    for ring in rings:
        body = db.Region(outline(ring.outer_half, ring.outer_chamfer, spec.shape)) \
            - db.Region(outline(ring.inner_half, ring.inner_chamfer, spec.shape))
        tm2 += body

    far = rings[0].outer_half + nm(MARGIN)
    for outer in range(turns - 1):
        side = 1 if outer % 2 == 0 else -1
        level_out = rings[outer].inner_half + half
        level_in = rings[outer + 1].inner_half + half
        slant_tm2 = step(-reach - bend - width, reach + bend + width, level_out, level_in,
                         half, bend, reach)
        slant_tm1 = step(-clear - landing, clear + landing, level_in, level_out,
                         half, bend, reach)
        reach_y = half + space // 2
        gap_out = db.Box(-reach, level_out - reach_y, clear, level_out + reach_y)
        gap_in = db.Box(-clear, level_in - reach_y, reach, level_in + reach_y)
        if side < 0:
            slant_tm2, slant_tm1 = mirror_y(slant_tm2), mirror_y(slant_tm1)
            gap_out = gap_out.transformed(db.Trans(db.Trans.M0, 0, 0))
            gap_in = gap_in.transformed(db.Trans(db.Trans.M0, 0, 0))
        tm2 -= db.Region(gap_out) + db.Region(gap_in)
        tm2 += db.Region(slant_tm2)
        tm1 += db.Region(slant_tm1)

        counts = [via_box(cell, layer["TopVia2"], x0, side * level - half, x0 + landing,
                          side * level + half)
                  for x0, level in ((clear, level_out), (-clear - landing, level_in))]
        count = min(counts)
        crossings.append(Crossing(outer, side, count))
        if spec.current_ma > 0 and count * kit.CUT_CURRENT_MA["TopVia2"] < spec.current_ma:
            raise SpiralError(f"{count} TopVia2 cuts carry less than {spec.current_ma:g} mA")

    # leads from the outer turn across the margin
    gap = db.Box(-space // 2, -rings[0].outer_half - space, space // 2,
                 -rings[0].inner_half + space // 2)
    tm2 -= db.Region(gap)
    pins = {}
    for pin, sign in (("LA", -1), ("LB", 1)):
        x0, x1 = sorted((sign * (space // 2), sign * (space // 2 + width)))
        tm2 += db.Region(db.Box(x0, -far - nm(LEAD_OUT), x1, -rings[0].inner_half))
        pins[pin] = ((x0 + x1) / 2 / NM, (-far - nm(LEAD_OUT) / 2) / NM)
        box = db.Box(x0, -far - nm(LEAD_OUT), x1, -far + nm(LEAD_OUT))
        cell.shapes(layer["IND.pin"]).insert(box)
        cell.shapes(layer["TopMetal2.pin"]).insert(box)
        cell.shapes(layer["IND.text"]).insert(db.Text(pin, db.Trans((x0 + x1) // 2, -far)))
        cell.shapes(layer["TopMetal2.text"]).insert(
            db.Text(pin, db.Trans((x0 + x1) // 2, -far - nm(LEAD_OUT) // 2)))

    tm2.merge()
    tm1.merge()
    cell.shapes(layer["TopMetal2"]).insert(tm2)
    cell.shapes(layer["TopMetal1"]).insert(tm1)

    # recognition and fill blockage
    marker = outline(far, on_grid(far * TAN), spec.shape)
    for key in ("IND", "PWell.block", "NoRCX"):
        cell.shapes(layer[key]).insert(marker)
    # A GatPoly nofill wider than GFil.i allows is drawn as tiles, with gaps
    # too narrow for a filler, so that no single shape exceeds the rule.
    for name, (number, datatype) in kit.NOFILL.items():
        blockage = db.Region(marker)
        limit = NOFILL_MAX_UM.get(name)
        extent = blockage.bbox()
        if limit and max(extent.width(), extent.height()) > nm(limit):
            pitch, tile = nm(NOFILL_TILE + NOFILL_GAP), nm(NOFILL_TILE)
            tiles = db.Region()
            for x in range(extent.left, extent.right, pitch):
                for y in range(extent.bottom, extent.top, pitch):
                    tiles.insert(db.Box(x, y, x + tile, y + tile))
            blockage &= tiles
        cell.shapes(layout.layer(number, datatype)).insert(blockage)
    cell.shapes(layer["TEXT"]).insert(db.Text("inductor2", db.Trans(0, 0)))

    inside = db.Region(marker)
    return SpiralGeometry(
        spec=spec, width=width / NM, space=space / NM, inner=inner / NM, turns=turns,
        outer=2 * rings[0].outer_half / NM, ind_half=far / NM, rings=rings,
        crossings=crossings, pins=pins,
        tm2_area=(tm2 & inside).area() / NM ** 2, tm1_area=(tm1 & inside).area() / NM ** 2,
        cell=cell)


def draw_alone(spec, name):
    """New layout holding the spiral as its only cell, and the spiral's geometry."""
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, draw(layout, spec, name)
