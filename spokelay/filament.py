# ==============================================================================
# filament.py   Filament (PEEC) impedance of a drawn spiral
# ==============================================================================

import argparse
import math
import sys
import time
from dataclasses import dataclass

import numpy as np
import scipy.linalg

import klayout.db as db

from spokelay import greenhouse, inductor


class FilamentError(ValueError):
    pass


STRIPS = 8              # across the track
LAYERS = 3              # through the thickness
PIECE = 10.0            # um, longest piece along a segment
GRADING = 0.0           # 0 uniform strips; up to 1, thinner towards the edges
FREQUENCIES = (0.0, 2.45e9, 7.35e9)

# Bottom faces in um above the substrate, read off the kit's layer stack
# (KLayout 2.5D view and the typical ITF). They are an estimate. Only the
# 2.8 um of TopVia2 between TopMetal1 and TopMetal2 enters the result.
BOTTOM = {"TopMetal2": 11.23, "TopMetal1": 6.43}

# Parallel bars closer than this many times their larger size, centre to
# centre, take the exact bar formula and the rest are centre filaments.
# Raising it to 8 moved the DC-feed spiral's L by 0.005 %.
NEAR = 2.0
SINE_PARALLEL = greenhouse.SINE_PARALLEL
CHUNK = 400_000         # pairs per numpy pass
UM = 1e-6
MU0_4PI = greenhouse.MU0_4PI


# ------------------------------------------------------------------------------
# Bars and nodes
# ------------------------------------------------------------------------------

@dataclass
class Network:
    start: np.ndarray       # um, (n, 3), one row per filament
    end: np.ndarray
    width: np.ndarray       # um, across, in the plane
    thickness: np.ndarray   # um
    resistance: np.ndarray  # ohm
    branch: np.ndarray      # (n, 2) node at the start and at the end
    vias: list              # (node, node, ohm)
    nodes: int              # node 0 is LA, the last is LB
    strips: int
    layers: int

    @property
    def size(self):
        return len(self.resistance)

    @property
    def length(self):
        return np.linalg.norm(self.end - self.start, axis=1)

    @property
    def direction(self):
        span = self.end[:, :2] - self.start[:, :2]
        return span / np.linalg.norm(span, axis=1)[:, None]


def whole(value, what):
    if not isinstance(value, int) or isinstance(value, bool) or value < 1:
        raise FilamentError(f"{what} must be a whole number of at least 1, got {value!r}")
    return value


def frequencies(values):
    found = []
    for value in values:
        if not (isinstance(value, (int, float)) and not isinstance(value, bool)
                and math.isfinite(value) and value >= 0):
            raise FilamentError(f"frequency must be a finite number of 0 Hz or more, "
                                f"got {value!r}")
        found.append(float(value))
    if not found:
        raise FilamentError("no frequency given")
    return found


def strip_edges(width, strips, grading=GRADING):
    """Strip edges across a track of width um, centre at 0.

    u runs evenly from -1 to 1 and an edge sits at
    w/2 ((1 - g) u + g sin(pi u / 2)). With many strips, those at the
    edges tend to 1 - g times and those at the centre to 1 + g (pi/2 - 1)
    times the mean width."""
    strips = whole(strips, "strips")
    if not (isinstance(grading, (int, float)) and math.isfinite(grading) and 0 <= grading < 1):
        raise FilamentError(f"grading must be at least 0 and under 1, got {grading!r}")
    u = np.linspace(-1.0, 1.0, strips + 1)
    return width / 2 * ((1 - grading) * u + grading * np.sin(np.pi * u / 2))


def discretise(path, cuts, strips=STRIPS, layers=LAYERS, piece=PIECE,
               rsh_rppd=inductor.RPPD_RANGE[1], temperature=inductor.TNOM, grading=GRADING):
    """Filaments and nodes of a path from LA to LB.

    cuts holds the TopVia2 count of each layer change along the path, in
    order. Every filament of a piece runs between the piece's two nodes, so
    the cross-section between two pieces is equipotential, as usual in PEEC.
    Segments share the node at their corner, and a landing is one resistor
    of its cuts in parallel."""
    strips, layers = whole(strips, "strips"), whole(layers, "layers")
    if not (isinstance(piece, (int, float)) and math.isfinite(piece) and piece > 0):
        raise FilamentError(f"piece length must be a positive number of um, got {piece!r}")
    if not path:
        raise FilamentError("no segments")
    changes = sum(first.layer != second.layer for first, second in zip(path, path[1:]))
    if len(cuts) != changes:
        raise FilamentError(f"the path changes layer {changes} times, {len(cuts)} cut "
                            f"counts given")

    start, end, width, thickness, resistance, branch, vias = [], [], [], [], [], [], []
    node = 0
    landing = iter(cuts)
    for index, segment in enumerate(path):
        if index and math.dist(path[index - 1].end, segment.start) > 1e-6:
            raise FilamentError(f"the path breaks between {greenhouse.where(path[index - 1].end)} "
                                f"and {greenhouse.where(segment.start)}")
        if segment.layer not in BOTTOM:
            raise FilamentError(f"no height for layer {segment.layer}")
        if index and segment.layer != path[index - 1].layer:
            count = next(landing)
            if not (isinstance(count, int) and count >= 1):
                raise FilamentError(f"landing at {greenhouse.where(segment.start)} has "
                                    f"{count!r} {greenhouse.CUT} cuts")
            vias.append((node, node + 1, inductor.TOPVIA2_OHM / count))
            node += 1
        metal = inductor.THICKNESS[segment.layer] / UM
        sheet = inductor.sheet(segment.layer, rsh_rppd, temperature)
        (x0, y0), (x1, y1) = segment.start, segment.end
        along = np.array([x1 - x0, y1 - y0]) / segment.length
        normal = np.array([-along[1], along[0]])
        count = max(1, math.ceil(segment.length / piece - 1e-9))
        edges = strip_edges(segment.width, strips, grading)
        strip = np.repeat(np.diff(edges), layers)
        layer = metal / layers

        # one bar per strip and layer, on a common grid of piece ends
        offsets = (edges[:-1] + edges[1:]) / 2
        heights = BOTTOM[segment.layer] + (np.arange(layers) + 0.5) * layer
        lateral = np.repeat(offsets, layers)
        vertical = np.tile(heights, strips)
        bars = strips * layers
        for k in range(count):
            a = np.array([x0, y0]) + along * segment.length * k / count
            b = np.array([x0, y0]) + along * segment.length * (k + 1) / count
            shift = lateral[:, None] * normal[None, :]
            start.append(np.column_stack([a + shift, vertical]))
            end.append(np.column_stack([b + shift, vertical]))
            width.append(strip)
            thickness.append(np.full(bars, layer))
            resistance.append(sheet * metal / layer * segment.length / count / strip)
            branch.append(np.tile([node, node + 1], (bars, 1)))
            node += 1

    return Network(start=np.vstack(start), end=np.vstack(end), width=np.concatenate(width),
                   thickness=np.concatenate(thickness),
                   resistance=np.concatenate(resistance), branch=np.vstack(branch),
                   vias=vias, nodes=node + 1, strips=strips, layers=layers)


# ------------------------------------------------------------------------------
# Landings from the layout
# ------------------------------------------------------------------------------

def landing_cuts(gds_path, cell_name, path):
    """TopVia2 cuts at each layer change of the path, counted from the layout.

    The cuts are grouped as greenhouse.landings groups them, and each group
    must sit at exactly one layer change."""
    layout, cell = greenhouse.read(gds_path, cell_name)
    dbu = layout.dbu
    scope = greenhouse.region(layout, cell, "IND") + greenhouse.region(layout, cell, "IND.pin")
    vias = greenhouse.region(layout, cell, greenhouse.CUT) & scope
    reach = max(1, round(min(s.width for s in path) / 2 / dbu))

    groups = []
    for group in vias.sized(reach).merged().each():
        boxes = [cut.bbox() for cut in vias.interacting(db.Region(group)).each()]
        centre = (sum(box.center().x for box in boxes) * dbu / len(boxes),
                  sum(box.center().y for box in boxes) * dbu / len(boxes))
        groups.append((centre, len(boxes)))

    cuts, used = [], set()
    for first, second in zip(path, path[1:]):
        if first.layer == second.layer:
            continue
        point = first.end
        limit = min(first.width, second.width) / 2
        found = [i for i, (centre, _) in enumerate(groups) if math.dist(centre, point) <= limit]
        if len(found) != 1:
            raise FilamentError(f"{gds_path}: layer change at {greenhouse.where(point)} has "
                                f"{len(found)} {greenhouse.CUT} groups, needs 1")
        used.add(found[0])
        cuts.append(groups[found[0]][1])
    if len(used) != len(groups):
        stray = [groups[i][0] for i in range(len(groups)) if i not in used][0]
        raise FilamentError(f"{gds_path}: {greenhouse.CUT} group at {greenhouse.where(stray)} "
                            f"is at no layer change of the path")
    return cuts


def from_layout(gds_path, cell_name, strips=STRIPS, layers=LAYERS, piece=PIECE,
                rsh_rppd=inductor.RPPD_RANGE[1], temperature=inductor.TNOM, grading=GRADING):
    try:
        path = greenhouse.segments(gds_path, cell_name)
        cuts = landing_cuts(gds_path, cell_name, path)
    except greenhouse.GreenhouseError as error:
        raise FilamentError(str(error)) from None
    return discretise(path, cuts, strips, layers, piece, rsh_rppd, temperature, grading)


# ------------------------------------------------------------------------------
# Partial inductance kernels, lengths in um
# ------------------------------------------------------------------------------
# C. Hoer and C. Love, "Exact Inductance Equations for Rectangular Conductors
# With Applications to More Complicated Geometries", Journal of Research of
# the NBS, 1965, for parallel bars. Filaments at an angle use the integral of
# 1/r between two straight lines a distance d apart, which is Grover's formula
# for filaments meeting at a point when d is 0. Neither text was at hand; the
# tests hold both forms to numerical integration.

def box_term(x, y, z):
    """Hoer and Love function, whose second derivative in x, y and z is 1/r.

    x ln(x + r) is taken as x asinh(x / sqrt(y^2 + z^2)), which differs by a
    term that is linear in x and drops out of the sum, to avoid the
    cancellation of x + r for negative x."""
    x2, y2, z2 = x * x, y * y, z * z
    r = np.sqrt(x2 + y2 + z2)

    def logarithm(a, b2, c2):
        rho = np.sqrt(b2 + c2)
        return np.where(rho > 0, a * np.arcsinh(a / np.where(rho > 0, rho, 1.0)), 0.0)

    def angle(a, b, c):
        below = c * r
        return np.where(below != 0, np.arctan(a * b / np.where(below != 0, below, 1.0)), 0.0)

    return ((y2 * z2 / 4 - y2 * y2 / 24 - z2 * z2 / 24) * logarithm(x, y2, z2)
            + (x2 * z2 / 4 - x2 * x2 / 24 - z2 * z2 / 24) * logarithm(y, x2, z2)
            + (x2 * y2 / 4 - x2 * x2 / 24 - y2 * y2 / 24) * logarithm(z, x2, y2)
            + (x2 * x2 + y2 * y2 + z2 * z2 - 3 * (x2 * y2 + y2 * z2 + z2 * x2)) * r / 60
            - x * y * z * z2 / 6 * angle(x, y, z)
            - x * y * y2 * z / 6 * angle(x, z, y)
            - x * x2 * y * z / 6 * angle(y, z, x))


def differences(low1, high1, low2, high2):
    """Arguments and signs of the double integral over two intervals."""
    return ((high1 - low2, 1.0), (low1 - high2, 1.0), (low1 - low2, -1.0), (high1 - high2, -1.0))


def parallel_bars(box1, box2):
    """Integral of 1/r over two parallel boxes over both sections, in um.

    Each box is three (low, high) pairs of arrays: along, across, up."""
    total = 0.0
    axes = [differences(*box1[k], *box2[k]) for k in range(3)]
    for x, sign_x in axes[0]:
        for y, sign_y in axes[1]:
            for z, sign_z in axes[2]:
                total = total + sign_x * sign_y * sign_z * box_term(x, y, z)
    area1 = (box1[1][1] - box1[1][0]) * (box1[2][1] - box1[2][0])
    area2 = (box2[1][1] - box2[1][0]) * (box2[2][1] - box2[2][0])
    return total / (area1 * area2)


def parallel_filaments(low1, high1, low2, high2, distance):
    """Integral of 1/r over two parallel filaments, in um."""
    total = 0.0
    safe = np.where(distance > 0, distance, 1.0)
    for u, sign in differences(low1, high1, low2, high2):
        spread = np.where(distance > 0, u * np.arcsinh(u / safe) - np.hypot(u, distance),
                          np.where(u != 0, np.abs(u) * np.log(np.abs(np.where(u != 0, u, 1.0))),
                                   0.0))
        total = total + sign * spread
    return total


def line_term(s, t, cosine, sine, d):
    """Antiderivative in s and t of 1/r between two skew lines.

    s and t run along each line from the feet of the common normal, d is its
    length and the lines are sine apart in angle."""
    r = np.sqrt(np.maximum(s * s + t * t - 2 * s * t * cosine + d * d, 0.0))
    first = np.sqrt(s * s * sine * sine + d * d)
    second = np.sqrt(t * t * sine * sine + d * d)
    below = d * sine * r
    return (np.where(first > 0, s * np.arcsinh((t - s * cosine) / np.where(first > 0, first, 1.0)),
                     0.0)
            + np.where(second > 0, t * np.arcsinh((s - t * cosine)
                                                  / np.where(second > 0, second, 1.0)), 0.0)
            - np.where(below > 0, d / sine * np.arctan((cosine * d * d + s * t * sine * sine)
                                                       / np.where(below > 0, below, 1.0)), 0.0))


def inclined_filaments(start1, u1, length1, start2, u2, length2, height):
    """Integral of dl1 . dl2 / r over two filaments that are not parallel, in um."""
    cosine = np.sum(u1 * u2, axis=1)
    cross = u1[:, 0] * u2[:, 1] - u1[:, 1] * u2[:, 0]
    sine = np.abs(cross)
    gap = start2 - start1
    s0 = (gap[:, 0] * u2[:, 1] - gap[:, 1] * u2[:, 0]) / cross
    origin = start1 + s0[:, None] * u1
    a1 = -s0
    a2 = np.sum((start2 - origin) * u2, axis=1)
    b1, b2 = a1 + length1, a2 + length2
    total = (line_term(b1, b2, cosine, sine, height) - line_term(a1, b2, cosine, sine, height)
             - line_term(b1, a2, cosine, sine, height) + line_term(a1, a2, cosine, sine, height))
    return cosine * total


# ------------------------------------------------------------------------------
# Partial inductance matrix
# ------------------------------------------------------------------------------

def families(direction):
    """Groups of parallel filaments and the unit vector of each group."""
    angle = np.mod(np.arctan2(direction[:, 1], direction[:, 0]), np.pi)
    order = np.argsort(angle)
    groups, current = [], [order[0]]
    for previous, index in zip(order, order[1:]):
        if angle[index] - angle[previous] < SINE_PARALLEL:
            current.append(index)
        else:
            groups.append(current)
            current = [index]
    groups.append(current)
    if len(groups) > 1 and angle[groups[0][0]] + np.pi - angle[groups[-1][-1]] < SINE_PARALLEL:
        groups[0] = groups.pop() + groups[0]
    found = []
    for group in groups:
        members = np.array(group)
        axis = direction[members[0]]
        found.append((members, axis))
    return found


def pairs(count, chunk=CHUNK):
    """Upper-triangle index pairs of count items, diagonal included, in chunks."""
    rows = np.arange(count)
    per_row = count - rows
    first = 0
    while first < count:
        last = first
        total = 0
        while last < count and total + per_row[last] <= chunk:
            total += per_row[last]
            last += 1
        last = max(last, first + 1)
        i = np.repeat(rows[first:last], per_row[first:last])
        j = np.concatenate([np.arange(k, count) for k in range(first, last)])
        yield i, j
        first = last


def inductance_matrix(network):
    """Partial self and mutual inductances of every filament, in H."""
    size = network.size
    matrix = np.zeros((size, size))
    direction = network.direction
    length = network.length
    groups = families(direction)

    # parallel groups
    for members, axis in groups:
        normal = np.array([-axis[1], axis[0]])
        sign = np.sign(direction[members] @ axis)
        a = network.start[members, :2] @ axis
        b = network.end[members, :2] @ axis
        low, high = np.minimum(a, b), np.maximum(a, b)
        across = network.start[members, :2] @ normal
        middle = network.start[members, 2]
        width, thickness = network.width[members], network.thickness[members]
        size_of = np.maximum(high - low, np.maximum(width, thickness))
        for i, j in pairs(len(members)):
            centre = np.sqrt(((low[i] + high[i]) - (low[j] + high[j])) ** 2 / 4
                             + (across[i] - across[j]) ** 2 + (middle[i] - middle[j]) ** 2)
            near = centre < NEAR * np.maximum(size_of[i], size_of[j])
            value = np.empty(len(i))
            n, m = i[near], j[near]
            value[near] = parallel_bars(
                ((low[n], high[n]), (across[n] - width[n] / 2, across[n] + width[n] / 2),
                 (middle[n] - thickness[n] / 2, middle[n] + thickness[n] / 2)),
                ((low[m], high[m]), (across[m] - width[m] / 2, across[m] + width[m] / 2),
                 (middle[m] - thickness[m] / 2, middle[m] + thickness[m] / 2)))
            n, m = i[~near], j[~near]
            value[~near] = parallel_filaments(low[n], high[n], low[m], high[m],
                                              np.hypot(across[n] - across[m],
                                                       middle[n] - middle[m]))
            value *= sign[i] * sign[j] * MU0_4PI * UM
            matrix[members[i], members[j]] = value
            matrix[members[j], members[i]] = value

    # groups at an angle; at right angles they couple nothing
    for g, (first, axis1) in enumerate(groups):
        for second, axis2 in groups[g + 1:]:
            if abs(axis1 @ axis2) < 1e-6:
                continue
            rows = max(1, CHUNK // len(second))
            for begin in range(0, len(first), rows):
                block = first[begin:begin + rows]
                i = np.repeat(block, len(second))
                j = np.tile(second, len(block))
                value = inclined_filaments(
                    network.start[i, :2], direction[i], length[i],
                    network.start[j, :2], direction[j], length[j],
                    np.abs(network.start[i, 2] - network.start[j, 2])) * MU0_4PI * UM
                value = value.reshape(len(block), len(second))
                matrix[np.ix_(block, second)] = value
                matrix[np.ix_(second, block)] = value.T
    return matrix


# ------------------------------------------------------------------------------
# Network solution
# ------------------------------------------------------------------------------

@dataclass
class Result:
    frequency: float        # Hz
    resistance: float       # ohm
    inductance: float       # H
    currents: np.ndarray    # A per filament with 1 A into LA

    @property
    def quality(self):
        if self.frequency == 0:
            return 0.0
        return 2 * math.pi * self.frequency * self.inductance / self.resistance


def incidence(network):
    """Node by filament incidence, +1 where a filament leaves a node."""
    matrix = np.zeros((network.nodes, network.size))
    columns = np.arange(network.size)
    matrix[network.branch[:, 0], columns] = 1.0
    matrix[network.branch[:, 1], columns] = -1.0
    return matrix


def solve(network, frequency, inductances=None):
    """Impedance from LA to LB with LB grounded, and the filament currents."""
    frequency, = frequencies([frequency])
    if inductances is None:
        inductances = inductance_matrix(network)
    nodes = incidence(network)
    omega = 2 * math.pi * frequency

    if omega == 0:
        flow = nodes.T / network.resistance[:, None]
    else:
        impedance = inductances * (1j * omega)
        impedance[np.diag_indices(network.size)] += network.resistance

        # the matrix is symmetric, so its transpose is the same matrix in
        # Fortran order, which LAPACK factors in place without a copy
        factors = scipy.linalg.lu_factor(impedance.T, overwrite_a=True, check_finite=False)
        flow = scipy.linalg.lu_solve(factors, nodes.T.astype(complex), check_finite=False)
    admittance = nodes @ flow
    for a, b, ohm in network.vias:
        admittance[[a, b], [a, b]] += 1 / ohm
        admittance[[a, b], [b, a]] -= 1 / ohm

    # LB is the reference, 1 A flows into LA
    inject = np.zeros(network.nodes - 1, dtype=admittance.dtype)
    inject[0] = 1.0
    potential = np.linalg.solve(admittance[:-1, :-1], inject)
    currents = flow[:, :-1] @ potential
    z = potential[0]
    if omega == 0:
        return Result(frequency, float(z), float(currents @ inductances @ currents), currents)
    return Result(frequency, float(z.real), float(z.imag / omega), currents)


def impedance(network, values=FREQUENCIES):
    """R and L at each frequency; at 0 Hz, L is taken with the DC current split."""
    values = frequencies(values)
    inductances = inductance_matrix(network)
    return [solve(network, frequency, inductances) for frequency in values]


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m spokelay.filament")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("--strips", type=int, default=STRIPS, help="filaments across the track")
    parser.add_argument("--layers", type=int, default=LAYERS, help="filaments through the metal")
    parser.add_argument("--piece", type=float, default=PIECE, help="longest piece, um")
    parser.add_argument("--grading", type=float, default=GRADING,
                        help="0 uniform strips; up to 1, thinner at the edges")
    parser.add_argument("--freq", type=float, nargs="+", default=list(FREQUENCIES), help="Hz")
    parser.add_argument("--rsh-rppd", type=float, default=inductor.RPPD_RANGE[1])
    parser.add_argument("--temp", type=float, default=inductor.TNOM, help="degrees C")
    args = parser.parse_args(argv)
    began = time.perf_counter()
    try:
        network = from_layout(args.gds, args.cell, args.strips, args.layers, args.piece,
                              args.rsh_rppd, args.temp, args.grading)
        results = impedance(network, args.freq)
    except (FilamentError, inductor.InductorError) as error:
        print(f"filament: {error}", file=sys.stderr)
        return 2
    for result in results:
        print(f"freq_hz = {result.frequency:<10.4g} l_nh = {result.inductance * 1e9:.4f}  "
              f"r_ohm = {result.resistance:.4f}  q = {result.quality:.2f}")
    print(f"filaments = {network.size}")
    print(f"seconds = {time.perf_counter() - began:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
