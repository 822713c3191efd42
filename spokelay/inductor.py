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

# Current-sheet form of S. S. Mohan et al., "Simple Accurate Expressions
# for Planar Spiral Inductances", IEEE JSSC 1999, with its coefficients
# refitted to the Greenhouse sum of the drawn spirals by
# benches/spiral/fit_inductance.py (its start is the paper's octagon set).
CURRENT_SHEET = (0.8101, 6.1164, -2.3949, 3.4117)
CURRENT_SHEET_PAPER = (1.07, 2.29, 0.0, 0.19)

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

# Current crowding across the track and skin depth through it, as two
# resistor-inductor sections fitted by benches/spiral/fit_crowding.py to the
# project's filament computation of the drawn spirals, carried to converged
# cross-sections (benches/spiral/correct_grid.py). Each section adds
# R_dc A a in parallel with an inductor whose pole sits at p times the
# track's crowding frequency f_c = sheet / (2 pi mu0 w), where
# A = (1 + turns (n - 1)) (1 + fill rho) (w / (w + s))^spacing.
CROWDING = {"turns": 0.3019, "fill": -1.1323, "spacing": 0.4526,
            "sections": ((0.5864, 23.9282), (1.8708, 187.2706))}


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


def current_sheet(turns, inner, width, space, coefficients=None):
    """DC inductance (H) of the drawn octagon, leads included, in the
    current-sheet form with coefficients fitted to the Greenhouse sum."""
    c1, c2, c3, c4 = CURRENT_SHEET if coefficients is None else coefficients
    if not (isinstance(turns, int) and turns >= 1):
        raise InductorError(f"turns must be a whole number of at least 1, got {turns!r}")
    if not (width > 0 and space > 0 and inner > 0):
        raise InductorError(f"w {width}, s {space} and d {inner} um must be positive")
    outer = outer_diameter(width, space, inner, turns)
    average = (inner + outer) / 2 * 1e-6
    fill = (outer - inner) / (outer + inner)
    return MU0 * turns ** 2 * average * c1 / 2 * (math.log(c2 / fill) + c3 * fill + c4 * fill ** 2)


def inner_for(inductance, width, space, turns, current_ma=0.0):
    """Inner diameter (um, on the 10 nm grid) whose fitted current-sheet
    inductance is the one asked for; the spiral checks hold the result."""
    if not (isinstance(inductance, (int, float)) and inductance > 0):
        raise InductorError(f"inductance must be positive, got {inductance!r}")
    low, high = 2 * width, 2000.0
    if current_sheet(turns, high, width, space) < inductance:
        raise InductorError(f"{inductance * 1e9:.3g} nH needs more than {turns} turns of "
                            f"{width:g} um")
    if current_sheet(turns, low, width, space) > inductance:
        raise InductorError(f"{inductance * 1e9:.3g} nH is below {turns} turns of {width:g} um")
    for _ in range(60):
        middle = (low + high) / 2
        if current_sheet(turns, middle, width, space) < inductance:
            low = middle
        else:
            high = middle
    inner = round(round((low + high) / 2 / 0.01) * 0.01, 2)
    # a trial draw, because the crossings must fit on the inner turn's flats
    trial = db.Layout()
    trial.dbu = 0.001
    try:
        spiral.draw(trial, spiral.SpiralSpec(width, space, inner, turns, current_ma=current_ma))
    except spiral.SpiralError as error:
        raise InductorError(f"{inductance * 1e9:.3g} nH as w {width:g} s {space:g} d {inner:g} "
                            f"n {turns}: {error}") from None
    return inner


def turns_for(inductance):
    """Preferred turn count of a stage spiral."""
    return 1 if inductance < 0.8e-9 else 2 if inductance < 3e-9 else 3


def geometry_for(inductance, width, space, current_ma=0.0):
    """(w, s, d, turns) of a drawable spiral that holds the inductance: the
    preferred turn count, or the nearest one that the generator draws."""
    preferred = turns_for(inductance)
    refused = []
    for turns in sorted(range(1, 5), key=lambda count: (abs(count - preferred), count)):
        try:
            return width, space, inner_for(inductance, width, space, turns, current_ma), turns
        except InductorError as error:
            refused.append(str(error))
    raise InductorError("; ".join(refused))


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
    inductance: float       # H, series branch at DC
    r_dc: float             # ohm
    r_ac: float             # ohm at FREQUENCY
    c_oxide: float          # F, whole spiral, after cap_cpara
    r_substrate: float      # ohm, each port
    c_substrate: float      # F, each port
    c_series: float         # F, across the ports
    main_l: float           # H, inductor ahead of the crowding sections
    sections: tuple         # (ohm, H) of each crowding section

    def series(self, frequency=FREQUENCY, crossing=True):
        """Impedance of the series branch; crossing=False leaves out the
        TopMetal1 crossing capacitance across it."""
        omega = 2 * math.pi * frequency
        branch = self.r_dc + 1j * omega * self.main_l
        for resistance, inductance in self.sections:
            branch += _parallel(resistance, omega * inductance)
        if crossing and self.c_series > 0:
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
    if reactance == 0:
        return 0j
    return 1 / (1 / resistance + 1 / (1j * reactance))


def crowding_amplitude(width, space, inner, turns, coefficients=None):
    """A of the crowding sections, over R_dc."""
    fit = coefficients or CROWDING
    outer = outer_diameter(width, space, inner, turns)
    fill = (outer - inner) / (outer + inner)
    amplitude = (1 + fit["turns"] * (turns - 1)) * (1 + fit["fill"] * fill) \
        * (width / (width + space)) ** fit["spacing"]
    if amplitude <= 0:
        raise InductorError(f"fill {fill:.3f} is outside the crowding fit")
    return amplitude


def crowding_sections(width, space, inner, turns, r_dc, r_dc_nominal, coefficients=None):
    """(R, L) of each section; R follows the corner, L is set by geometry."""
    fit = coefficients or CROWDING
    amplitude = crowding_amplitude(width, space, inner, turns, fit)
    corner = sheet("TopMetal2", RPPD_RANGE[1], TNOM) / (2 * math.pi * MU0 * width * 1e-6)
    sections = []
    for share, pole in fit["sections"]:
        resistance = r_dc_nominal * amplitude * share
        sections.append((r_dc * amplitude * share,
                         resistance / (2 * math.pi * corner * pole)))
    return tuple(sections)


def network(width, space, inner, turns, shape="octagon", rsh_rppd=260.0, cap_cpara=1.0,
            temp=TNOM, l_dc=None):
    """Lumped spiral at a corner; width, space and inner in um. l_dc, where
    given, is the DC inductance of the drawn path, else the fitted form."""
    if not (isinstance(turns, int) and turns >= 1):
        raise InductorError(f"turns must be a whole number of at least 1, got {turns!r}")
    if not (isinstance(cap_cpara, (int, float)) and cap_cpara > 0):
        raise InductorError(f"cap_cpara must be positive, got {cap_cpara!r}")
    if shape != "octagon":
        raise InductorError(f"the model fits octagons, not '{shape}'")
    if l_dc is not None and not (isinstance(l_dc, (int, float)) and l_dc > 0):
        raise InductorError(f"DC inductance must be positive, got {l_dc!r}")
    inductance = l_dc if l_dc is not None else current_sheet(turns, inner, width, space)
    tm2_length, tm1_length = lengths(width, space, inner, turns, shape)
    _, per_landing = landing_length(width)
    landings = 2 * (turns - 1)

    def resistance(rppd, temperature):
        total = landings * TOPVIA2_OHM / per_landing
        for metal, length in (("TopMetal2", tm2_length), ("TopMetal1", tm1_length)):
            total += sheet(metal, rppd, temperature) * length / width
        return total

    r_dc = resistance(rsh_rppd, temp)
    sections = crowding_sections(width, space, inner, turns, r_dc,
                                 resistance(RPPD_RANGE[1], TNOM))
    main_l = inductance - sum(inductance_k for _, inductance_k in sections)
    if main_l <= 0:
        raise InductorError(f"crowding sections exceed the DC inductance of {inductance:.4g} H")

    area = width * (tm2_length + tm1_length) * 1e-12
    c_oxide = cap_cpara * (AREA_CAP["TopMetal2"] * width * tm2_length * 1e-12
                           + AREA_CAP["TopMetal1"] * width * tm1_length * 1e-12
                           + FRINGE_CAP * free_edge(width, space, inner, turns, shape) * 1e-6)
    conductance = 1 / (SUBSTRATE_OHM_M * SUBSTRATE_DEPTH)
    result = Network(
        inductance=inductance, r_dc=r_dc, r_ac=0.0, c_oxide=c_oxide,
        r_substrate=2 / (area * conductance) / cap_cpara,
        c_substrate=area * EPS_SI / SUBSTRATE_DEPTH / 2 * cap_cpara,
        c_series=(turns - 1) * (width * 1e-6) ** 2 * TM2_OVER_TM1_F_M2,
        main_l=main_l, sections=sections)
    omega = 2 * math.pi * FREQUENCY
    result.r_ac = r_dc + sum(_parallel(r, omega * l).real for r, l in sections)
    return result


def from_measured(measured, rsh_rppd=260.0, cap_cpara=1.0, temp=TNOM, l_dc=None):
    return network(measured.width, measured.space, measured.inner, measured.turns,
                   measured.shape, rsh_rppd, cap_cpara, temp, l_dc)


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
* the kit's cornerRES.lib and cornerCAP.lib. ldc, where an extraction gives
* it, is the DC inductance of the drawn path; otherwise the fitted
* current-sheet form stands in. shunt_out is the share of the oxide and
* substrate branch that an extracted netlist carries outside.

.func ind2_sheet2(rppd, t) {{({s2_low}+(rppd-{rppd_low})*{s2_slope})*(1+{tc2}*(t-{tnom}))}}
.func ind2_sheet1(rppd, t) {{({s1_low}+(rppd-{rppd_low})*{s1_slope})*(1+{tc1}*(t-{tnom}))}}

.subckt inductor2 LA LB SUB w=2u s=2.1u d=15.48u nr_r=1 shunt_out=0 ldc=0
.param wu={{w*1e6}} su={{s*1e6}} du={{d*1e6}} nt={{nr_r}} pu={{wu+su}}
.param dout={{du+2*nt*wu+2*(nt-1)*su}} fill={{(dout-du)/(dout+du)}}
.param lsheet={{{mu0}*nt*nt*(du+dout)/2*1e-6*{c1}/2*(ln({c2}/fill)+{c3}*fill+{c4}*fill*fill)}}
.param lind={{ldc > 0 ? ldc : lsheet}}
.param reach={{pu/2}} clear={{su*sqrt(2)+wu+wu*{tan}/2-reach}}
.param rows={{max(1, floor((wu-{via_enc2}+{via_space})/{via_pitch}+1e-9))}}
.param land={{rows*{via_pitch}-{via_space}+{via_enc2}}}
.param len2={{16*{tan}*(nt*(du/2+wu/2)+pu*nt*(nt-1)/2)+(nt-1)*(pu*sqrt(2)-2*(reach+clear))+{margin2}-su}}
.param len1={{(nt-1)*(2*(clear-reach)+pu*sqrt(2)+land)}}
.param rvia={{2*(nt-1)*{via_ohm}/(rows*rows)}}
.param rdcn={{ind2_sheet2({rppd_typ}, {tnom})*len2/wu+ind2_sheet1({rppd_typ}, {tnom})*len1/wu+rvia}}
.param amp={{(1+{turns}*(nt-1))*(1+{fill_k}*fill)*pwr(wu/(wu+su), {spacing})}}
.param wcrowd={{ind2_sheet2({rppd_typ}, {tnom})/({mu0}*wu*1e-6)}}
.param lx1={{rdcn*amp*{share1}/(wcrowd*{pole1})}} lx2={{rdcn*amp*{share2}/(wcrowd*{pole2})}}
.param area={{wu*(len2+len1)*1e-12}}
.param cox={{{cap2}*wu*len2*1e-12+{cap1}*wu*len1*1e-12
+          +{fringe}*({edge_k}*(dout+du)/2+{margin4})*1e-6}}
.param share={{max(cap_cpara-shunt_out, 1e-6)}}
* series branch, crowding sections follow the corner in R only
Rdc LA n1 r={{ind2_sheet2(rsh_rppd, temper)*len2/wu+ind2_sheet1(rsh_rppd, temper)*len1/wu+rvia}}
Lmain n1 n2 {{lind-lx1-lx2}}
Lx1 n2 n3 {{lx1}}
Rx1 n2 n3 r={{(ind2_sheet2(rsh_rppd, temper)*len2/wu+ind2_sheet1(rsh_rppd, temper)*len1/wu+rvia)*amp*{share1}}}
Lx2 n3 LB {{lx2}}
Rx2 n3 LB r={{(ind2_sheet2(rsh_rppd, temper)*len2/wu+ind2_sheet1(rsh_rppd, temper)*len1/wu+rvia)*amp*{share2}}}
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
    (share1, pole1), (share2, pole2) = CROWDING["sections"]
    c1, c2, c3, c4 = CURRENT_SHEET
    values = {
        "s2_low": low2, "s2_slope": (high2 - low2) / span,
        "s1_low": low1, "s1_slope": (high1 - low1) / span,
        "rppd_low": RPPD_RANGE[0], "rppd_typ": RPPD_RANGE[1],
        "tc2": TC1["TopMetal2"], "tc1": TC1["TopMetal1"], "tnom": TNOM, "mu0": MU0,
        "c1": c1, "c2": c2, "c3": c3, "c4": c4,
        "turns": CROWDING["turns"],
        "fill_k": CROWDING["fill"], "spacing": CROWDING["spacing"],
        "share1": share1, "pole1": pole1, "share2": share2, "pole2": pole2,
        "tan": spiral.TAN, "via_enc2": 2 * rule["above"], "via_space": rule["space"],
        "via_pitch": rule["size"] + rule["space"], "via_ohm": TOPVIA2_OHM,
        "margin2": 2 * spiral.MARGIN, "margin4": 4 * spiral.MARGIN,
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
