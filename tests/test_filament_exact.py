# ==============================================================================
# test_filament_exact.py   Filament impedance against exact cases
# ==============================================================================

import math

import numpy as np
import pytest
from scipy import integrate

import exact_cases
from spokelay import filament, inductor, section
from spokelay.section import Bar, SectionError

RHO = 0.011 * 3e-6              # ohm m, TopMetal2 typical at 27 C
TOP = (0.0, 2.45e9, 7.35e9)
R_LIMIT = exact_cases.R_LIMIT
L_LIMIT = exact_cases.L_LIMIT


def quadrature(x, z, cell1, cell2):
    """Mean of ln r over two cells, folded onto the difference coordinates."""
    def overlap(u, size1, size2):
        return max(0.0, min(size1 / 2, u + size2 / 2) - max(-size1 / 2, u - size2 / 2))

    def integrand(v, u):
        r2 = u * u + v * v
        if r2 == 0:
            return 0.0
        return (overlap(u - x, cell1[0], cell2[0]) * overlap(v - z, cell1[1], cell2[1])
                * 0.5 * math.log(r2))

    def breaks(centre, size1, size2):
        return sorted({centre - (size1 + size2) / 2, centre - abs(size1 - size2) / 2,
                       centre + abs(size1 - size2) / 2, centre + (size1 + size2) / 2})

    across, height = breaks(x, cell1[0], cell2[0]), breaks(z, cell1[1], cell2[1])
    total = 0.0
    for low, high in zip(across, across[1:]):
        for bottom, top in zip(height, height[1:]):
            total += integrate.dblquad(integrand, low, high, bottom, top,
                                       epsabs=1e-13, epsrel=1e-11)[0]
    return total / (cell1[0] * cell1[1] * cell2[0] * cell2[1])


# ------------------------------------------------------------------------------
# Section kernel
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("x, z, cell1, cell2", [
    (0.0, 0.0, (1.0, 1.0), (1.0, 1.0)),
    (0.3, -0.2, (1.0, 0.5), (0.4, 0.7)),
    (-1.5, 0.75, (1.0, 0.5), (1.0, 0.5)),
    (3.0, -2.0, (0.5, 1.5), (2.0, 0.3)),
    (-0.7, 0.0, (0.6, 0.6), (1.2, 0.3)),
])
def test_corner_term_against_quadrature(x, z, cell1, cell2):
    exact = section.mean_log_exact(np.array(x), np.array(z), cell1, cell2)
    assert exact == pytest.approx(quadrature(x, z, cell1, cell2), abs=1e-12)


def test_square_meets_its_geometric_mean_distance():
    self_term = section.mean_log_exact(np.array(0.0), np.array(0.0), (2.0, 2.0), (2.0, 2.0))
    assert math.exp(self_term) / 2.0 == pytest.approx(0.447049, abs=1e-6)


@pytest.mark.parametrize("cell1, cell2", [((1.0, 1.0), (1.0, 1.0)), ((1.0, 0.25), (0.5, 1.0))])
def test_far_form_at_its_threshold(cell1, cell2):
    side = max(*cell1, *cell2)
    x, z = 0.8 * section.FAR * side * 1.0001, 0.6 * section.FAR * side * 1.0001
    nodes, weights = np.polynomial.legendre.leggauss(12)
    points = [[(centre + size / 2 * nodes, size / 2 * weights) for centre, size in
               ((cx, cell[0]), (cz, cell[1]))] for cx, cz, cell in
              ((x, z, cell1), (0.0, 0.0, cell2))]
    (xa, wa), (za, wza) = points[0]
    (xb, wb), (zb, wzb) = points[1]
    u = xa[:, None, None, None] - xb[None, None, :, None]
    v = za[None, :, None, None] - zb[None, None, None, :]
    weight = wa[:, None, None, None] * wza[None, :, None, None] * wb[None, None, :, None] \
        * wzb[None, None, None, :]
    gauss = (weight * 0.5 * np.log(u * u + v * v)).sum() / (math.prod(cell1) * math.prod(cell2))
    assert section.mean_log(np.array(x), np.array(z), cell1, cell2) == \
        pytest.approx(gauss, abs=5e-7)


def test_far_form_leaves_the_solution():
    bars, currents = exact_cases.opposite_pair(25.0)
    near = section.solve(bars, currents, TOP, 1.0)
    exact = section.solve(bars, currents, TOP, 1.0, far=1e9)
    for a, b in zip(near.results, exact.results):
        assert a.resistance == pytest.approx(b.resistance, rel=1e-7)
        assert a.inductance == pytest.approx(b.inductance, rel=1e-7)
        assert a.change == pytest.approx(b.change, rel=1e-5, abs=1e-15)


@pytest.mark.parametrize("case, cell", [
    (exact_cases.single_bar(25.0), 1.0),
    (exact_cases.opposite_pair(25.0), (1.0, 0.75)),
    (([Bar(0.0, 0.0, 6.0, 3.0), Bar(9.0, 4.0, 3.0, 2.0)], [1.0, -1.0]), 0.5),
])
def test_symmetry_meets_the_whole_grid(case, cell):
    half = section.solve(*case, TOP, cell)
    whole = section.solve(*case, TOP, cell, symmetry=False)
    assert whole.unknowns == whole.cells
    for a, b in zip(half.results, whole.results):
        assert a.resistance == pytest.approx(b.resistance, rel=1e-9)
        assert a.change == pytest.approx(b.change, rel=1e-7, abs=1e-16)
        if sum(case[1]) == 0:
            assert a.inductance == pytest.approx(b.inductance, rel=1e-9)


# ------------------------------------------------------------------------------
# Section solution
# ------------------------------------------------------------------------------

def test_resistivity_is_the_kit_typical():
    assert section.RESISTIVITY == pytest.approx(RHO, rel=1e-12)
    assert section.RESISTIVITY == pytest.approx(
        inductor.sheet("TopMetal2", inductor.RPPD_RANGE[1], inductor.TNOM)
        * inductor.THICKNESS["TopMetal2"], rel=1e-15)


@pytest.mark.parametrize("width, cell", [(25.0, 1.0), (6.0, 0.25), (7.3, (0.7, 0.4))])
def test_dc_resistance_is_rho_over_area(width, cell):
    bars, currents = exact_cases.single_bar(width)
    result = section.solve(bars, currents, [0.0], cell).results[0]
    assert result.resistance == pytest.approx(RHO / (width * 3.0 * 1e-12), rel=1e-12)
    loop = section.solve(*exact_cases.opposite_pair(width), [0.0], cell).results[0]
    assert loop.resistance == pytest.approx(2 * RHO / (width * 3.0 * 1e-12), rel=1e-12)


def test_resistance_rises_and_inductance_falls_with_frequency():
    results = section.solve(*exact_cases.opposite_pair(25.0), exact_cases.FREQUENCIES,
                            1.0).results
    assert all(b.resistance > a.resistance for a, b in zip(results, results[1:]))
    assert all(b.inductance < a.inductance for a, b in zip(results, results[1:]))


def test_refinement_settles_within_its_cell_limit():
    bars, currents = exact_cases.single_bar(6.0)
    refinement = section.refine(bars, currents, (0.0, 7.35e9), 0.5, limit=288)
    assert refinement.change < section.TOLERANCE
    assert [entry[2] for entry in refinement.history] == [18, 72, 288]
    assert refinement.solution.cells == 1152


def test_refinement_just_past_its_cell_limit_fails():
    bars, currents = exact_cases.single_bar(6.0)
    with pytest.raises(SectionError, match="did not settle to 0.50% within 287 cells"):
        section.refine(bars, currents, (0.0, 7.35e9), 0.5, limit=287)


def test_refinement_just_past_its_tolerance_takes_another_grid():
    bars, currents = exact_cases.single_bar(6.0)
    settled = section.refine(bars, currents, (0.0, 7.35e9), 0.5, limit=288)
    with pytest.raises(SectionError, match="within 288 cells"):
        section.refine(bars, currents, (0.0, 7.35e9), 0.5, tolerance=settled.change * 0.999,
                       limit=288)


@pytest.mark.parametrize("bars, currents, values, cell, message", [
    ([Bar(0.0, 0.0, 0.0, 3.0)], [1.0], TOP, 0.5, "width must be positive"),
    ([Bar(0.0, 0.0, 25.0, -3.0)], [1.0], TOP, 0.5, "thickness must be positive"),
    ([Bar(0.0, math.nan, 25.0, 3.0)], [1.0], TOP, 0.5, "must be a finite number"),
    ([Bar(0.0, 0.0, 25.0, 3.0)], [1.0], (0.0, -1e9), 0.5, "0 Hz or more"),
    ([Bar(0.0, 0.0, 25.0, 3.0)], [1.0], (math.inf,), 0.5, "finite number"),
    ([Bar(0.0, 0.0, 25.0, 3.0)], [1.0], (), 0.5, "no frequency"),
    ([Bar(0.0, 0.0, 25.0, 3.0)], [1.0, -1.0], TOP, 0.5, "1 bars and 2 net currents"),
    (exact_cases.opposite_pair(25.0)[0], [1.0], TOP, 0.5, "2 bars and 1 net currents"),
    ([Bar(0.0, 0.0, 25.0, 3.0)], [0.0], TOP, 0.5, "every net current is zero"),
    ([], [], TOP, 0.5, "no bars"),
    ([Bar(0.0, 0.0, 25.0, 3.0), Bar(20.0, 1.0, 25.0, 3.0)], [1.0, -1.0], TOP, 0.5, "overlap"),
    ([(0.0, 0.0, 25.0, 3.0)], [1.0], TOP, 0.5, "is not a Bar"),
    ([Bar(0.0, 0.0, 25.0, 3.0)], [1.0], TOP, 0.0, "cell size must be positive"),
    ([Bar(0.0, 0.0, 25.0, 3.0)], [1.0], TOP, (0.5, 0.5, 0.5), "one size or"),
])
def test_missing_and_garbled_input_fails(bars, currents, values, cell, message):
    with pytest.raises(SectionError, match=message):
        section.solve(bars, currents, values, cell)


# ------------------------------------------------------------------------------
# Filament network against the section
# ------------------------------------------------------------------------------
# With one piece a segment and uniform strips, the filament network of a long
# bar holds the same cells as a section grid of the strip and layer pitch, so
# the two differ only by the ends left after the two-length difference.

def matched(build, section_case, strips, layers, width):
    rows, _ = exact_cases.per_length(build, strips, layers, 0.0, TOP)
    solution = section.solve(*section_case, TOP, (width / strips, 3.0 / layers))
    return rows, solution.results


@pytest.mark.parametrize("width, strips, layers", [(25.0, 16, 4), (6.0, 8, 4)])
def test_bar_meets_the_section_on_its_own_grid(width, strips, layers):
    rows, results = matched(lambda length: exact_cases.straight(length, width),
                            exact_cases.single_bar(width), strips, layers, width)
    for (_, resistance, _, change), result in zip(rows, results):
        assert resistance == pytest.approx(result.resistance, rel=2e-4)
        assert change == pytest.approx(result.change, rel=1e-3, abs=1e-16)


def test_pair_meets_the_section_on_its_own_grid():
    rows, results = matched(lambda length: exact_cases.hairpin(length, 25.0),
                            exact_cases.opposite_pair(25.0), 16, 4, 25.0)
    for (_, resistance, inductance, _), result in zip(rows, results):
        assert resistance == pytest.approx(result.resistance, rel=5e-4)
        assert inductance == pytest.approx(result.inductance, rel=5e-4)


@pytest.fixture(scope="module")
def settled_bars():
    found = {}
    for width in (25.0, 6.0):
        bars, currents = exact_cases.single_bar(width)
        found[width] = section.refine(bars, currents, TOP).solution.results
    return found


# The narrow bar needs 16 layers before its small L change at 2.45 GHz
# settles to 1 %.
@pytest.mark.parametrize("width, strips, layers", [(25.0, 32, 8), (6.0, 32, 16)])
def test_settled_bar_meets_the_settled_section(settled_bars, width, strips, layers):
    rows, _ = exact_cases.per_length(lambda length: exact_cases.straight(length, width),
                                     strips, layers, exact_cases.GRADING, TOP)
    for (_, resistance, _, change), result in zip(rows, settled_bars[width]):
        assert resistance == pytest.approx(result.resistance, rel=R_LIMIT)
        if result.frequency:
            assert change == pytest.approx(result.change, rel=L_LIMIT)


# ------------------------------------------------------------------------------
# Square loop at DC
# ------------------------------------------------------------------------------

SIDE, WIDTH, THICKNESS = exact_cases.SIDE, exact_cases.LOOP_WIDTH, exact_cases.THICKNESS


def test_quadrature_meets_hoer_love():
    length = SIDE
    box = ((0.0, length), (0.0, WIDTH), (0.0, THICKNESS))
    opposite = ((0.0, length), (SIDE, SIDE + WIDTH), (0.0, THICKNESS))
    scale = filament.MU0_4PI * filament.UM
    assert exact_cases.partial_bars(length, WIDTH, THICKNESS, 0.0) == \
        pytest.approx(filament.parallel_bars(box, box) * scale, rel=1e-9)
    assert exact_cases.partial_bars(length, WIDTH, THICKNESS, SIDE) == \
        pytest.approx(filament.parallel_bars(box, opposite) * scale, rel=1e-9)


@pytest.fixture(scope="module")
def loop():
    return (exact_cases.square_exact(SIDE, WIDTH, THICKNESS),
            exact_cases.square_filament(SIDE, WIDTH).inductance)


def test_square_loop_meets_the_four_bars(loop):
    exact, found = loop
    assert found == pytest.approx(exact, rel=1e-8)


@pytest.mark.xfail(strict=True, reason="listed miss: the square-loop formula first written "
                   "for this case, ln(2a/(b+c)) + 0.726, gives 577.2 pH against 467.2 pH for "
                   "the four bars (+23.6 %); Grover's constant belongs to ln(a/(b+c))")
def test_square_loop_meets_the_first_written_form(loop):
    exact, found = loop
    assert found == pytest.approx(exact_cases.grover(SIDE, WIDTH, THICKNESS, doubled=True),
                                  rel=L_LIMIT)


def test_square_loop_meets_grover_with_the_side(loop):
    exact, found = loop
    assert found == pytest.approx(exact_cases.grover(SIDE, WIDTH, THICKNESS),
                                  rel=L_LIMIT)
    implied = exact_cases.implied_constant(exact, SIDE, WIDTH, THICKNESS) + math.log(2)
    assert implied == pytest.approx(exact_cases.GROVER, abs=0.01)
