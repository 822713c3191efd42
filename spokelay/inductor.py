# ==============================================================================
# inductor.py   Spiral measurement, Wheeler model and inductor2 subcircuit
# ==============================================================================

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from spokelay import files, kit, kitdeck, spiral


class InductorError(ValueError):
    pass


FREQUENCY = 2.45e9          # Hz
MU0 = 4e-7 * math.pi
EPS0 = 8.854e-12
TNOM = 27.0

# modified Wheeler coefficients (K1, K2)
WHEELER = {"square": (2.34, 2.75), "octagon": (2.25, 3.55)}

# SG13G2 Process Specification, sections 2.13, 2.14 and 2.16
THICKNESS = {"TopMetal2": 3.0e-6, "TopMetal1": 2.0e-6}
SHEET_RANGE = {"TopMetal2": (7.5e-3, 11e-3, 14.5e-3), "TopMetal1": (15e-3, 18e-3, 21e-3)}
TC1 = {"TopMetal2": 3800e-6, "TopMetal1": 3700e-6}
TOPVIA2_OHM = 1.1           # per cut, target
RPPD_RANGE = (234.0, 260.0, 286.0)    # kit rsh_rppd at bcs, typ, wcs
SUBSTRATE_OHM_M = 0.50      # RSBLK, 50 ohm cm
TM2_OVER_TM1_F_M2 = 13e-6   # CATOPMET2, 13 aF/um2

# kit Magic extraction rules, typical style, to the substrate
AREA_CAP = {"TopMetal2": 3.233e-6, "TopMetal1": 5.649e-6}   # F/m2
FRINGE_CAP = 31.175e-12     # F/m, TopMetal2 edge

# The substrate under the spiral is lumped as a slab of this depth. With
# 50 ohm cm it gives a conductance of 4e-8 S/um2, the value Yue and Wong
# fitted for their substrate, and 2.1 aF/um2 of silicon capacitance.
SUBSTRATE_DEPTH = 50e-6
EPS_SI = 11.7 * EPS0

# skin ladder: reactance of its inductor over the resistance it adds
LADDER_RATIO = 5.0


# ------------------------------------------------------------------------------
# Corner mapping
# ------------------------------------------------------------------------------

def sheet(metal, rsh_rppd, temp):
    """Sheet resistance in ohm/sq, mapped from the kit's rsh_rppd and temperature."""
    low, typical, high = RPPD_RANGE
    if not (isinstance(rsh_rppd, (int, float)) and math.isfinite(rsh_rppd)):
        raise InductorError(f"rsh_rppd must be a number, got {rsh_rppd!r}")
    if not (isinstance(temp, (int, float)) and math.isfinite(temp)):
        raise InductorError(f"temperature must be a number, got {temp!r}")
    bottom, _, top = SHEET_RANGE[metal]
    nominal = bottom + (rsh_rppd - low) * (top - bottom) / (high - low)
    return nominal * (1 + TC1[metal] * (temp - TNOM))


def skin_factor(sheet_ohm, thickness, frequency=FREQUENCY):
    """R_ac / R_dc of a strip, with the effective depth delta (1 - exp(-t/delta))."""
    resistivity = sheet_ohm * thickness
    depth = math.sqrt(resistivity / (math.pi * frequency * MU0))
    ratio = thickness / depth
    return ratio / (1 - math.exp(-ratio))


# ------------------------------------------------------------------------------
# Geometry
# ------------------------------------------------------------------------------

@dataclass
class Measured:
    width: float            # um
    space: float
    inner: float
    turns: int
    shape: str
    tm2_area: float         # um2 inside IND
    tm1_area: float


def wheeler(shape, turns, inner_um, outer_um):
    """Modified Wheeler inductance in henry."""
    if shape not in WHEELER:
        raise InductorError(f"no Wheeler coefficients for shape '{shape}'")
    if not 0 < inner_um < outer_um:
        raise InductorError(f"diameters {inner_um} and {outer_um} um are not inner < outer")
    k1, k2 = WHEELER[shape]
    average = (inner_um + outer_um) / 2 * 1e-6
    fill = (outer_um - inner_um) / (outer_um + inner_um)
    return k1 * MU0 * turns ** 2 * average / (1 + k2 * fill)


def outer_diameter(width, space, inner, turns):
    return inner + 2 * turns * width + 2 * (turns - 1) * space


def landing_length(width):
    rule = kit.VIA_RULES["TopVia2"]
    pitch = rule["size"] + rule["space"]
    rows = max(1, math.floor((width - 2 * rule["above"] + rule["space"]) / pitch + 1e-9))
    return rows * pitch - rule["space"] + 2 * rule["above"], rows * rows


def lengths(width, space, inner, turns, shape="octagon"):
    """Centreline lengths in um on TopMetal2 and TopMetal1, as the generator draws.

    TopMetal1 runs to the middle of each landing, where the current is
    taken as changing layer."""
    pitch = width + space
    centre = turns * (inner / 2 + width / 2) + pitch * turns * (turns - 1) / 2
    perimeter = (16 * spiral.TAN if shape == "octagon" else 8) * centre
    reach = pitch / 2
    clear = space * math.sqrt(2) + width + width * spiral.TAN / 2 - reach
    landing, _ = landing_length(width)
    crossings = turns - 1
    tm2 = perimeter + crossings * (pitch * math.sqrt(2) - 2 * (reach + clear)) \
        + 2 * spiral.MARGIN - space
    tm1 = crossings * (2 * (clear - reach) + pitch * math.sqrt(2) + landing)
    return tm2, tm1


def free_edge(width, space, inner, turns, shape="octagon"):
    """Edge length in um that no neighbouring turn shields from the substrate."""
    factor = 16 * spiral.TAN if shape == "octagon" else 8
    outer = outer_diameter(width, space, inner, turns)
    return factor * (outer + inner) / 2 + 4 * spiral.MARGIN


# ------------------------------------------------------------------------------
# Reading a drawn spiral
# ------------------------------------------------------------------------------

def _region(layout, cell, name):
    number, datatype = kit.LAYERS[name]
    index = layout.find_layer(number, datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def _intervals(region, y, x0, x1):
    """x extents of region along the line y between x0 and x1, in dbu."""
    probe = db.Region(db.Box(x0, y - 1, x1, y + 1)) & region
    spans = sorted((piece.bbox().left, piece.bbox().right) for piece in probe.each())
    return spans


def read(gds, cell_name):
    return files.read_layout(gds, cell_name, InductorError)


def measure(gds, cell_name):
    """Track width, space, inner diameter and turns read off a one-spiral cell."""
    layout, cell = read(gds, cell_name)
    markers = list(_region(layout, cell, "IND").each())
    if len(markers) != 1:
        raise InductorError(f"{gds}: cell '{cell_name}' needs one IND marker, has {len(markers)}")
    return measure_marker(layout, cell, markers[0])


def measure_marker(layout, cell, marker):
    """Measures the spiral inside one IND polygon of a flattened view of cell."""
    dbu = layout.dbu
    marker = db.Region(marker)
    tm2 = _region(layout, cell, "TopMetal2") & marker
    tm1 = _region(layout, cell, "TopMetal1") & marker
    if tm2.is_empty():
        raise InductorError("no TopMetal2 inside the IND marker")
    box = marker.bbox()
    centre_x, centre_y = box.center().x, box.center().y

    # one scan across the side flats through the centre
    left = _intervals(tm2, centre_y, box.left, centre_x)
    right = _intervals(tm2, centre_y, centre_x, box.right)
    if not left or len(left) != len(right):
        raise InductorError(f"turns cut by the centre line differ, "
                            f"{len(left)} left and {len(right)} right")
    widths = {x1 - x0 for x0, x1 in left + right}
    spaces = {b0 - a1 for (a0, a1), (b0, b1) in zip(left, left[1:])} \
        | {b0 - a1 for (a0, a1), (b0, b1) in zip(right, right[1:])}
    step = round(kit.GRID / dbu)
    if max(widths) - min(widths) > step:
        raise InductorError(f"tracks of unequal width {sorted(w * dbu for w in widths)} um")
    if spaces and max(spaces) - min(spaces) > step:
        raise InductorError(f"turns at unequal space {sorted(s * dbu for s in spaces)} um")
    width = min(widths) * dbu
    inner = (right[0][0] - left[-1][1]) * dbu
    turns = len(left)
    space = min(spaces) * dbu if spaces else _single_turn_space(tm2, box, dbu)

    # an octagon leaves the corner of its bounding square empty
    half_outer = (right[-1][1] - left[0][0]) // 2
    corner = db.Region(db.Box(centre_x - half_outer, centre_y + half_outer - step,
                              centre_x - half_outer + step, centre_y + half_outer))
    shape = "square" if not (corner & tm2).is_empty() else "octagon"

    return Measured(width=round(width, 6), space=round(space, 6), inner=round(inner, 6),
                    turns=turns, shape=shape, tm2_area=tm2.area() * dbu ** 2,
                    tm1_area=tm1.area() * dbu ** 2)


def _single_turn_space(tm2, box, dbu):
    """Space of a one-turn spiral, read between its leads."""
    bottom = box.bottom + round(spiral.LEAD_OUT / dbu) + 1
    spans = _intervals(tm2, bottom, box.left, box.right)
    if len(spans) != 2:
        raise InductorError(f"expected two leads at the IND edge, found {len(spans)}")
    return (spans[1][0] - spans[0][1]) * dbu


# ------------------------------------------------------------------------------
# The kit's LVS deck
# ------------------------------------------------------------------------------

DECK_LINE = re.compile(r"^\S+\s+(\S+)\s+(\S+)\s+\S+\s+inductor\s+w=(\S+)u\s+s=(\S+)u\s+"
                       r"d=(\S+)u\s+nr_r=(\d+)\s*$")


def deck_parameters(gds, cell, workdir):
    """Every inductor the kit's KLayout LVS deck extracts from cell, as dicts."""
    netlist = kitdeck.extract_netlist(gds, cell, workdir, InductorError)
    found = []
    for line in netlist.splitlines():
        if " inductor " not in line:
            continue
        match = DECK_LINE.match(line.strip())
        if not match:
            raise InductorError(f"unparsed inductor line from the kit's deck: {line.strip()}")
        la, lb, width, space, inner, turns = match.groups()
        found.append({"LA": la, "LB": lb, "w": float(width), "s": float(space),
                      "d": float(inner), "nr_r": int(turns)})
    if not found:
        raise InductorError(f"the kit's LVS deck found no inductor in {cell}")
    return found


# ------------------------------------------------------------------------------
# Lumped model
# ------------------------------------------------------------------------------

@dataclass
class Network:
    inductance: float       # H, series branch at FREQUENCY
    r_dc: float             # ohm
    r_ac: float             # ohm at FREQUENCY
    c_oxide: float          # F, whole spiral, after cap_cpara
    r_substrate: float      # ohm, each port
    c_substrate: float      # F, each port
    c_series: float         # F, across the ports
    main_l: float           # H, inductor ahead of the skin ladder
    ladder_l: float         # H
    ladder_r: float         # ohm, at the corner temperature

    def series(self, frequency=FREQUENCY):
        omega = 2 * math.pi * frequency
        ladder = _parallel(self.ladder_r, omega * self.ladder_l)
        branch = self.r_dc + 1j * omega * self.main_l + ladder
        if self.c_series > 0:
            branch = 1 / (1 / branch + 1j * omega * self.c_series)
        return branch

    def shunt(self, frequency=FREQUENCY):
        """Admittance of one port's oxide and substrate branch."""
        omega = 2 * math.pi * frequency
        oxide = 1 / (1j * omega * self.c_oxide / 2)
        silicon = 1 / (1 / self.r_substrate + 1j * omega * self.c_substrate)
        return 1 / (oxide + silicon)

    def port(self, frequency=FREQUENCY):
        """Impedance at LA with LB and the substrate grounded."""
        return 1 / (1 / self.series(frequency) + self.shunt(frequency))

    def figures(self, frequency=FREQUENCY):
        """L, R and Q seen at LA with LB grounded, and the series branch."""
        omega = 2 * math.pi * frequency
        port = self.port(frequency)
        series = self.series(frequency)
        return {"l_nh": port.imag / omega * 1e9, "r_ohm": port.real, "q": port.imag / port.real,
                "series_l_nh": series.imag / omega * 1e9, "series_r_ohm": series.real,
                "r_dc_ohm": self.r_dc, "c_oxide_ff": self.c_oxide * 1e15}


def _parallel(resistance, reactance):
    return 1 / (1 / resistance + 1 / (1j * reactance))


def _ladder(delta, reactance):
    """Resistor across a reactance whose parallel pair has real part delta."""
    root = reactance ** 4 - 4 * delta ** 2 * reactance ** 2
    if delta <= 0 or root < 0:
        raise InductorError(f"skin ladder cannot add {delta} ohm at {reactance} ohm")
    return (reactance ** 2 - math.sqrt(root)) / (2 * delta)


def network(width, space, inner, turns, shape="octagon", rsh_rppd=260.0, cap_cpara=1.0,
            temp=TNOM):
    """Lumped spiral at a corner; width, space and inner in um."""
    if not (isinstance(turns, int) and turns >= 1):
        raise InductorError(f"turns must be a whole number of at least 1, got {turns!r}")
    if not (isinstance(cap_cpara, (int, float)) and cap_cpara > 0):
        raise InductorError(f"cap_cpara must be positive, got {cap_cpara!r}")
    outer = outer_diameter(width, space, inner, turns)
    inductance = wheeler(shape, turns, inner, outer)
    tm2_length, tm1_length = lengths(width, space, inner, turns, shape)
    _, per_landing = landing_length(width)
    landings = 2 * (turns - 1)

    def resistance(temperature, skin):
        total = landings * TOPVIA2_OHM / per_landing
        for metal, length in (("TopMetal2", tm2_length), ("TopMetal1", tm1_length)):
            rsheet = sheet(metal, rsh_rppd, temperature)
            factor = skin_factor(rsheet, THICKNESS[metal]) if skin else 1.0
            total += rsheet * length / width * factor
        return total

    r_dc = resistance(temp, False)
    r_ac = resistance(temp, True)

    # skin ladder sized at 27 C, its resistor follows temperature
    omega = 2 * math.pi * FREQUENCY
    delta_nominal = resistance(TNOM, True) - resistance(TNOM, False)
    reactance = LADDER_RATIO * delta_nominal
    ladder_nominal = _parallel(_ladder(delta_nominal, reactance), reactance)
    main_l = inductance - ladder_nominal.imag / omega

    area = width * (tm2_length + tm1_length) * 1e-12
    c_oxide = cap_cpara * (AREA_CAP["TopMetal2"] * width * tm2_length * 1e-12
                           + AREA_CAP["TopMetal1"] * width * tm1_length * 1e-12
                           + FRINGE_CAP * free_edge(width, space, inner, turns, shape) * 1e-6)
    conductance = 1 / (SUBSTRATE_OHM_M * SUBSTRATE_DEPTH)
    return Network(
        inductance=inductance, r_dc=r_dc, r_ac=r_ac, c_oxide=c_oxide,
        r_substrate=2 / (area * conductance) / cap_cpara,
        c_substrate=area * EPS_SI / SUBSTRATE_DEPTH / 2 * cap_cpara,
        c_series=(turns - 1) * (width * 1e-6) ** 2 * TM2_OVER_TM1_F_M2,
        main_l=main_l, ladder_l=reactance / omega,
        ladder_r=_ladder(r_ac - r_dc, reactance))


def from_measured(measured, rsh_rppd=260.0, cap_cpara=1.0, temp=TNOM):
    return network(measured.width, measured.space, measured.inner, measured.turns,
                   measured.shape, rsh_rppd, cap_cpara, temp)


# ------------------------------------------------------------------------------
# ngspice subcircuit
# ------------------------------------------------------------------------------
# The same relations as network(), for the octagon that the kit's deck
# extracts as inductor2. Lengths are in um, as in lengths().

SUBCIRCUIT = """\
* inductor2.spice   generated by spokelay/inductor.py; do not edit
*
* Octagonal symmetric spiral on TopMetal2, with the parameters w, s, d and
* nr_r that the kit's LVS deck extracts. rsh_rppd and cap_cpara come from
* the kit's cornerRES.lib and cornerCAP.lib. shunt_out is the share of the
* oxide and substrate branch that an extracted netlist carries outside.

.func ind2_sheet2(rppd, t) {{({s2_low}+(rppd-{rppd_low})*{s2_slope})*(1+{tc2}*(t-{tnom}))}}
.func ind2_sheet1(rppd, t) {{({s1_low}+(rppd-{rppd_low})*{s1_slope})*(1+{tc1}*(t-{tnom}))}}
.func ind2_skin(rs, th) {{th/sqrt(rs*th/{skin_k})/(1-exp(-th/sqrt(rs*th/{skin_k})))}}
.func ind2_ladder(dr, x) {{(x*x-sqrt(max(x*x*x*x-4*dr*dr*x*x, 0)))/(2*dr)}}

.subckt inductor2 LA LB SUB w=2u s=2.1u d=15.48u nr_r=1 shunt_out=0
.param wu={{w*1e6}} su={{s*1e6}} du={{d*1e6}} nt={{nr_r}} pu={{wu+su}}
.param dout={{du+2*nt*wu+2*(nt-1)*su}}
.param lw={{{k1}*{mu0}*nt*nt*(du+dout)/2*1e-6/(1+{k2}*(dout-du)/(dout+du))}}
.param reach={{pu/2}} clear={{su*sqrt(2)+wu+wu*{tan}/2-reach}}
.param rows={{max(1, floor((wu-{via_enc2}+{via_space})/{via_pitch}+1e-9))}}
.param land={{rows*{via_pitch}-{via_space}+{via_enc2}}}
.param len2={{16*{tan}*(nt*(du/2+wu/2)+pu*nt*(nt-1)/2)+(nt-1)*(pu*sqrt(2)-2*(reach+clear))+{margin2}-su}}
.param len1={{(nt-1)*(2*(clear-reach)+pu*sqrt(2)+land)}}
.param rvia={{2*(nt-1)*{via_ohm}/(rows*rows)}}
.param rdc0={{ind2_sheet2(rsh_rppd, {tnom})*len2/wu+ind2_sheet1(rsh_rppd, {tnom})*len1/wu+rvia}}
.param rac0={{ind2_sheet2(rsh_rppd, {tnom})*len2/wu*ind2_skin(ind2_sheet2(rsh_rppd, {tnom}), {t2})
+            +ind2_sheet1(rsh_rppd, {tnom})*len1/wu*ind2_skin(ind2_sheet1(rsh_rppd, {tnom}), {t1})+rvia}}
.param xl={{{ratio}*(rac0-rdc0)}} rl0={{ind2_ladder(rac0-rdc0, xl)}}
.param lmain={{lw-rl0*rl0*xl/(rl0*rl0+xl*xl)/{omega}}}
.param area={{wu*(len2+len1)*1e-12}}
.param cox={{{cap2}*wu*len2*1e-12+{cap1}*wu*len1*1e-12
+          +{fringe}*({edge_k}*(dout+du)/2+{margin4})*1e-6}}
.param share={{max(cap_cpara-shunt_out, 1e-6)}}
* series branch
Rdc LA n1 r={{ind2_sheet2(rsh_rppd, temper)*len2/wu+ind2_sheet1(rsh_rppd, temper)*len1/wu+rvia}}
Lmain n1 n2 {{lmain}}
Lskin n2 LB {{xl/{omega}}}
Rskin n2 LB r={{ind2_ladder(ind2_sheet2(rsh_rppd, temper)*len2/wu*(ind2_skin(ind2_sheet2(rsh_rppd, temper), {t2})-1)
+              +ind2_sheet1(rsh_rppd, temper)*len1/wu*(ind2_skin(ind2_sheet1(rsh_rppd, temper), {t1})-1), xl)}}
Cser LA LB {{max((nt-1)*(wu*1e-6)*(wu*1e-6)*{cap21}, 1e-21)}}
* oxide and substrate, each port
Coxa LA xa {{share*cox/2}}
Rsia xa SUB {{2/(area*{conductance})/share}}
Csia xa SUB {{share*area*{eps_depth}/2}}
Coxb LB xb {{share*cox/2}}
Rsib xb SUB {{2/(area*{conductance})/share}}
Csib xb SUB {{share*area*{eps_depth}/2}}
.ends inductor2
"""


def subcircuit():
    rule = kit.VIA_RULES["TopVia2"]
    low2, _, high2 = SHEET_RANGE["TopMetal2"]
    low1, _, high1 = SHEET_RANGE["TopMetal1"]
    span = RPPD_RANGE[2] - RPPD_RANGE[0]
    values = {
        "s2_low": low2, "s2_slope": (high2 - low2) / span,
        "s1_low": low1, "s1_slope": (high1 - low1) / span,
        "rppd_low": RPPD_RANGE[0], "tc2": TC1["TopMetal2"], "tc1": TC1["TopMetal1"],
        "tnom": TNOM, "skin_k": math.pi * FREQUENCY * MU0,
        "k1": WHEELER["octagon"][0], "k2": WHEELER["octagon"][1], "mu0": MU0,
        "tan": spiral.TAN, "via_enc2": 2 * rule["above"], "via_space": rule["space"],
        "via_pitch": rule["size"] + rule["space"], "via_ohm": TOPVIA2_OHM,
        "margin2": 2 * spiral.MARGIN, "margin4": 4 * spiral.MARGIN,
        "t2": THICKNESS["TopMetal2"], "t1": THICKNESS["TopMetal1"],
        "ratio": LADDER_RATIO, "omega": 2 * math.pi * FREQUENCY,
        "cap2": AREA_CAP["TopMetal2"], "cap1": AREA_CAP["TopMetal1"], "fringe": FRINGE_CAP,
        "edge_k": 16 * spiral.TAN, "cap21": TM2_OVER_TM1_F_M2,
        "conductance": 1 / (SUBSTRATE_OHM_M * SUBSTRATE_DEPTH),
        "eps_depth": EPS_SI / SUBSTRATE_DEPTH,
    }
    return SUBCIRCUIT.format(**{key: f"{value:.10g}" for key, value in values.items()})


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

CORNERS = {
    "tt":      {"rsh_rppd": 260.0, "cap_cpara": 1.0, "temp": 27.0},
    "ss_hot":  {"rsh_rppd": 286.0, "cap_cpara": 1.1, "temp": 85.0},
    "ff_cold": {"rsh_rppd": 234.0, "cap_cpara": 0.9, "temp": -40.0},
}


def main(argv=None):
    parser = argparse.ArgumentParser(description="spiral inductor model")
    commands = parser.add_subparsers(dest="command", required=True)
    model = commands.add_parser("model", help="write the inductor2 subcircuit")
    model.add_argument("out")
    figures = commands.add_parser("figures", help="L, R and Q of a drawn spiral at each corner")
    figures.add_argument("gds")
    figures.add_argument("cell")
    args = parser.parse_args(argv)

    if args.command == "model":
        Path(args.out).parent.mkdir(parents=True, exist_ok=True)
        Path(args.out).write_text(subcircuit())
        print(f"inductor: {args.out}")
        return 0

    try:
        measured = measure(args.gds, args.cell)
    except InductorError as error:
        print(f"inductor: {error}", file=sys.stderr)
        return 1
    print(f"measured: w {measured.width:g} um, s {measured.space:g} um, d {measured.inner:g} um, "
          f"nr_r {measured.turns}, {measured.shape}")
    print(f"{'corner':<8} {'L nH':>7} {'R ohm':>7} {'Rdc ohm':>8} {'Q':>6} {'Cox fF':>7}")
    for corner, values in CORNERS.items():
        result = from_measured(measured, **values).figures()
        print(f"{corner:<8} {result['l_nh']:7.3f} {result['r_ohm']:7.3f} "
              f"{result['r_dc_ohm']:8.3f} {result['q']:6.2f} {result['c_oxide_ff']:7.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
