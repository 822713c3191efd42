# ==============================================================================
# section.py   Two-dimensional cross-section R and L of bars
# ==============================================================================

import math
from dataclasses import dataclass

import numpy as np
import scipy.linalg

from spokelay import inductor


class SectionError(ValueError):
    pass


UM = 1e-6
MU0_2PI = inductor.MU0 / (2 * math.pi)
THICKNESS = inductor.THICKNESS["TopMetal2"] / UM                  # um
RESISTIVITY = inductor.sheet("TopMetal2", inductor.RPPD_RANGE[1], inductor.TNOM) \
    * inductor.THICKNESS["TopMetal2"]                              # ohm m

# Cells further apart than FAR times their larger side, centre to centre,
# take the centre logarithm with its second-moment term. The fourfold
# antiderivative loses precision as (distance / side)^4, and the point
# form is good to 4e-7 at the threshold.
FAR = 12.0
TOLERANCE = 0.005       # R change between two grids
CELL = 0.5              # um, first grid of a refinement
CELLS = 6000            # unknowns after symmetry, about 0.6 GB complex


# ------------------------------------------------------------------------------
# Bars and currents
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Bar:
    x: float                # um, centre across
    z: float                # um, centre through the height
    width: float            # um
    thickness: float        # um

    @property
    def box(self):
        return (self.x - self.width / 2, self.x + self.width / 2,
                self.z - self.thickness / 2, self.z + self.thickness / 2)


def number(value, what, positive=False):
    if not (isinstance(value, (int, float)) and not isinstance(value, bool)
            and math.isfinite(value)):
        raise SectionError(f"{what} must be a finite number, got {value!r}")
    if positive and value <= 0:
        raise SectionError(f"{what} must be positive, got {value!r}")
    return float(value)


def checked(bars, currents):
    bars, currents = list(bars), list(currents)
    if not bars:
        raise SectionError("no bars")
    if len(currents) != len(bars):
        raise SectionError(f"{len(bars)} bars and {len(currents)} net currents given")
    for index, bar in enumerate(bars):
        if not isinstance(bar, Bar):
            raise SectionError(f"bar {index} is not a Bar, got {bar!r}")
        number(bar.x, f"bar {index} centre")
        number(bar.z, f"bar {index} height")
        number(bar.width, f"bar {index} width", positive=True)
        number(bar.thickness, f"bar {index} thickness", positive=True)
    currents = [number(current, f"current of bar {index}") for index, current in
                enumerate(currents)]
    if not any(currents):
        raise SectionError("every net current is zero")
    for i, first in enumerate(bars):
        for j in range(i + 1, len(bars)):
            a, b = first.box, bars[j].box
            if min(a[1], b[1]) - max(a[0], b[0]) > 1e-9 and \
                    min(a[3], b[3]) - max(a[2], b[2]) > 1e-9:
                raise SectionError(f"bars {i} and {j} overlap")
    return bars, currents


def frequencies(values):
    found = [number(value, "frequency") for value in values]
    if not found:
        raise SectionError("no frequency given")
    if any(value < 0 for value in found):
        raise SectionError(f"frequency must be 0 Hz or more, got {min(found)!r}")
    return found


# ------------------------------------------------------------------------------
# Mean logarithm of distance over two rectangles
# ------------------------------------------------------------------------------
# G(u, v) below has d4 G / du2 dv2 = ln r. Its sum over the sixteen corner
# differences is the integral of ln r over two rectangles. The self term of
# a square gives the known geometric mean distance 0.44705 times the side.

def corner_term(u, v):
    u2, v2 = u * u, v * v
    r2 = u2 + v2
    log_r = np.where(r2 > 0, 0.5 * np.log(np.where(r2 > 0, r2, 1.0)), 0.0)
    first = np.where(u != 0, np.arctan(v / np.where(u != 0, u, 1.0)), 0.0)
    second = np.where(v != 0, np.arctan(u / np.where(v != 0, v, 1.0)), 0.0)
    return ((u2 * v2 / 4 - (u2 * u2 + v2 * v2) / 24) * log_r
            + u * v * (u2 * first + v2 * second) / 6
            - 25 / 48 * u2 * v2)


def offsets(centre, size1, size2):
    """Corner differences and signs along one axis for cells size1 and size2."""
    outer, inner = (size1 + size2) / 2, (size1 - size2) / 2
    return ((centre + outer, 1.0), (centre - outer, 1.0), (centre - inner, -1.0),
            (centre + inner, -1.0))


def mean_log_exact(x, z, cell1, cell2):
    """Mean of ln r (r in um) over two cells whose centres are x, z apart."""
    total = 0.0
    for u, sign_u in offsets(x, cell1[0], cell2[0]):
        for v, sign_v in offsets(z, cell1[1], cell2[1]):
            total = total + sign_u * sign_v * corner_term(u, v)
    return total / (cell1[0] * cell1[1] * cell2[0] * cell2[1])


def mean_log_far(x, z, cell1, cell2):
    """Centre logarithm with the second moments of both cells."""
    r2 = x * x + z * z
    spread = (cell1[0] ** 2 - cell1[1] ** 2 + cell2[0] ** 2 - cell2[1] ** 2) / 24
    return 0.5 * np.log(r2) + spread * (z * z - x * x) / (r2 * r2)


def mean_log(x, z, cell1, cell2, far=FAR):
    x, z = np.broadcast_arrays(np.asarray(x, float), np.asarray(z, float))
    side = max(*cell1, *cell2)
    distant = x * x + z * z > (far * side) ** 2
    value = np.empty(x.shape)
    value[distant] = mean_log_far(x[distant], z[distant], cell1, cell2)
    value[~distant] = mean_log_exact(x[~distant], z[~distant], cell1, cell2)
    return value


# ------------------------------------------------------------------------------
# Grid and symmetry
# ------------------------------------------------------------------------------

@dataclass
class Part:
    bar: int
    x: np.ndarray           # um, cell centres across
    z: np.ndarray           # um, cell centres through the height
    cell: tuple             # um, (across, height)
    current: float          # A carried by the cells kept

    @property
    def size(self):
        return len(self.x) * len(self.z)


def centres(low, high, count):
    step = (high - low) / count
    return low + (np.arange(count) + 0.5) * step, step


def mirror(bars, currents, axis, counts):
    """Plane and parity of a mirror symmetry along axis 0 (x) or 1 (z), or None."""
    low = min(bar.box[2 * axis] for bar in bars)
    high = max(bar.box[2 * axis + 1] for bar in bars)
    plane = (low + high) / 2
    parity = None
    for index, bar in enumerate(bars):
        image = Bar(2 * plane - bar.x, bar.z, bar.width, bar.thickness) if axis == 0 else \
            Bar(bar.x, 2 * plane - bar.z, bar.width, bar.thickness)
        match = [j for j, other in enumerate(bars)
                 if max(abs(a - b) for a, b in zip(image.box, other.box)) < 1e-9]
        if len(match) != 1:
            return None
        j = match[0]
        if j == index:
            if counts[index][axis] % 2 or currents[index] == 0:
                return None
            sign = 1.0
        elif currents[j] == currents[index]:
            sign = 1.0
        elif currents[j] == -currents[index]:
            sign = -1.0
        else:
            return None
        if currents[index] == 0:
            continue
        if parity is not None and sign != parity:
            return None
        parity = sign
    return None if parity is None else (plane, parity)


def cell_size(cell):
    """Cell as (across, height) in um from one size or a pair."""
    sizes = tuple(cell) if isinstance(cell, (tuple, list)) else (cell, cell)
    if len(sizes) != 2:
        raise SectionError(f"cell must be one size or (across, height), got {cell!r}")
    return tuple(number(size, "cell size", positive=True) for size in sizes)


def counts(bars, cell):
    across, height = cell_size(cell)
    return [(max(1, math.ceil(bar.width / across - 1e-9)),
             max(1, math.ceil(bar.thickness / height - 1e-9))) for bar in bars]


def grid(bars, currents, cell, symmetry=True):
    """Parts kept after symmetry, and the mirrors (axis, plane, parity)."""
    grids = counts(bars, cell)
    mirrors = []
    for axis in (0, 1) if symmetry else ():
        found = mirror(bars, currents, axis, grids)
        if found:
            mirrors.append((axis, *found))

    parts = []
    for index, (bar, (columns, rows)) in enumerate(zip(bars, grids)):
        left, right, bottom, top = bar.box
        x, dx = centres(left, right, columns)
        z, dz = centres(bottom, top, rows)
        share = 1.0
        for axis, plane, _ in mirrors:
            along = x if axis == 0 else z
            kept = along > plane
            if not kept.any():
                share = 0.0
                break
            share *= kept.sum() / len(along)
            if axis == 0:
                x = x[kept]
            else:
                z = z[kept]
        if share:
            parts.append(Part(index, x, z, (dx, dz), currents[index] * share))
    return parts, mirrors


def images(part, mirrors):
    """Every mirror image of a part, with its parity, the part itself first."""
    found = [(part.x, part.z, 1.0)]
    for axis, plane, parity in mirrors:
        found += [((2 * plane - x, z, sign * parity) if axis == 0 else
                   (x, 2 * plane - z, sign * parity)) for x, z, sign in found]
    return found


def block(first, x, z, cell, far=FAR):
    """Mean ln r between the cells of a part and a grid of cells x by z."""
    across = first.x[:, None] - x[None, :]
    height = first.z[:, None] - z[None, :]
    across_values, across_index = np.unique(np.round(across, 9), return_inverse=True)
    height_values, height_index = np.unique(np.round(height, 9), return_inverse=True)
    table = mean_log(across_values[:, None], height_values[None, :], first.cell, cell, far)
    across_index = across_index.reshape(across.shape)
    height_index = height_index.reshape(height.shape)
    values = table[across_index[:, None, :, None], height_index[None, :, None, :]]
    return values.reshape(first.size, len(x) * len(z))


def inductance_matrix(parts, mirrors, far=FAR):
    """Per unit length inductances of the kept cells with their images, in H/m."""
    sizes = [part.size for part in parts]
    starts = np.concatenate([[0], np.cumsum(sizes)])
    matrix = np.zeros((starts[-1], starts[-1]))
    for i, first in enumerate(parts):
        for j in range(i, len(parts)):
            second = parts[j]
            value = sum(sign * block(first, x, z, second.cell, far)
                        for x, z, sign in images(second, mirrors))
            matrix[starts[i]:starts[i + 1], starts[j]:starts[j + 1]] = value
            matrix[starts[j]:starts[j + 1], starts[i]:starts[i + 1]] = value.T
    return -MU0_2PI * matrix


# ------------------------------------------------------------------------------
# Solution
# ------------------------------------------------------------------------------

@dataclass
class Result:
    frequency: float        # Hz
    resistance: float       # ohm/m
    inductance: float       # H/m, carries the logarithm's reference if the
                            # currents do not sum to zero
    change: float           # H/m, L - L(0)


@dataclass
class Solution:
    results: list
    cell: tuple             # um, (across, height)
    cells: int              # in the whole section
    unknowns: int           # after symmetry
    mirrors: list


def solve(bars, currents, values, cell, resistivity=RESISTIVITY, far=FAR, limit=CELLS,
          symmetry=True):
    """R and L per unit length of the section, with every bar equipotential
    and carrying its own net current."""
    bars, currents = checked(bars, currents)
    values = frequencies(values)
    resistivity = number(resistivity, "resistivity", positive=True)
    parts, mirrors = grid(bars, currents, cell, symmetry)
    unknowns = sum(part.size for part in parts)
    if unknowns > limit:
        raise SectionError(f"{unknowns} cells of {cell_size(cell)} um exceed the limit "
                           f"of {limit}")
    weight = 2 ** len(mirrors)

    inductances = inductance_matrix(parts, mirrors, far)
    resistance = np.concatenate([np.full(part.size, resistivity / (part.cell[0] * part.cell[1]
                                                                   * UM * UM))
                                 for part in parts])
    member = np.zeros((unknowns, len(parts)))
    first = 0
    for k, part in enumerate(parts):
        member[first:first + part.size, k] = 1.0
        first += part.size
    net = np.array([part.current for part in parts])

    # DC split
    flow = member / resistance[:, None]
    drops = np.linalg.solve(member.T @ flow, net)
    uniform = flow @ drops
    r_dc = weight * float(net @ drops)
    l_dc = weight * float(uniform @ inductances @ uniform)

    results = []
    for frequency in values:
        if frequency == 0:
            results.append(Result(0.0, r_dc, l_dc, 0.0))
            continue
        omega = 2 * math.pi * frequency
        impedance = inductances * (1j * omega)
        impedance[np.diag_indices(unknowns)] += resistance
        factors = scipy.linalg.lu_factor(impedance, overwrite_a=True, check_finite=False)
        flow = scipy.linalg.lu_solve(factors, member.astype(complex), check_finite=False)
        drops = np.linalg.solve(member.T @ flow, net.astype(complex))
        z = weight * complex(net @ drops)
        results.append(Result(frequency, z.real, z.imag / omega, z.imag / omega - l_dc))
    cells = sum(columns * rows for columns, rows in counts(bars, cell))
    return Solution(results, cell_size(cell), cells, unknowns, mirrors)


@dataclass
class Refinement:
    solution: Solution      # the last grid
    change: float           # relative R change at the top frequency
    history: list           # (cell, cells, unknowns, R ohm/m at the top frequency)


def refine(bars, currents, values, cell=CELL, tolerance=TOLERANCE, resistivity=RESISTIVITY,
           limit=CELLS):
    """Halve the cell until R at the highest frequency moves by less than
    tolerance between two grids."""
    values = frequencies(values)
    tolerance = number(tolerance, "tolerance", positive=True)
    top = values.index(max(values))
    cell = cell_size(cell)
    history, previous, change = [], None, math.nan
    while True:
        parts, _ = grid(*checked(bars, currents), cell)
        unknowns = sum(part.size for part in parts)
        if unknowns > limit:
            raise SectionError(f"R did not settle to {tolerance:.2%} within {limit} cells: "
                               f"last change {change:.3%}, next grid {unknowns} cells of "
                               f"{cell[0]:g} x {cell[1]:g} um")
        solution = solve(bars, currents, values, cell, resistivity, limit=limit)
        resistance = solution.results[top].resistance
        history.append((solution.cell, solution.cells, solution.unknowns, resistance))
        if previous is not None:
            change = abs(resistance / previous - 1)
            if change < tolerance:
                return Refinement(solution, change, history)
        previous = resistance
        cell = (cell[0] / 2, cell[1] / 2)
