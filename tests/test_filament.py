# ==============================================================================
# test_filament.py   Filament impedance of drawn spirals
# ==============================================================================

import math
import re

import klayout.db as db
import numpy as np
import pytest
from scipy import integrate

import spiral_cases
import spiral_feed
from spokelay import filament, files, greenhouse, inductor, spiral
from spokelay.filament import FilamentError
from spokelay.greenhouse import Segment

SHEET_TM2 = 0.011
SHEET_TM1 = 0.018

# the review's filament network of the DC-feed spiral, 8 x 3 filaments, 10 um pieces
REVIEW = {0.0: (1.713e-9, 0.979), 2.45e9: (1.628e-9, 1.586)}


def draw_case(tmp_path, tm2=(), tm1=(), vias=(), pins=(), marker=(-5, -1, 5, 101), name="case"):
    return spiral_cases.draw_case(tmp_path, tm2, tm1, vias, pins, marker, name)


def draw_spiral(tmp_path, width, space, inner, turns):
    layout = db.Layout()
    layout.dbu = 0.001
    geometry = spiral.draw(layout, spiral.SpiralSpec(width, space, inner, turns), "top")
    path = tmp_path / f"spiral_{width:g}_{turns}.gds"
    layout.write(str(path))
    return path, geometry


BAR = dict(tm2=[(-1, 0, 1, 100)], pins=(("LA", 0, 0.5), ("LB", 0, 99.5)))

BRIDGE = dict(tm2=[(-1, 0, 1, 10), (-1, 18, 1, 30)], tm1=[(-1, 8, 1, 20)],
              vias=[(-0.45, 8.55, 0.45, 9.45), (-0.45, 18.55, 0.45, 19.45)],
              pins=(("LA", 0, 0.5), ("LB", 0, 29.5)), marker=(-5, -1, 5, 31))


# ------------------------------------------------------------------------------
# Kernels against numerical integration
# ------------------------------------------------------------------------------

def test_split_box_sums_to_the_whole():
    # the exact bar integral is additive, so 2 x 2 sub-bars give the whole bar
    whole = ((0.0, 10.0), (0.0, 2.0), (0.0, 3.0))
    parts = [((0.0, 10.0), (y, y + 1.0), (z, z + 1.5)) for y in (0.0, 1.0) for z in (0.0, 1.5)]
    total = 0.0
    for first in parts:
        for second in parts:
            total += filament.parallel_bars(first, second) / 16
    assert total == pytest.approx(filament.parallel_bars(whole, whole), rel=1e-10)


def test_boxes_against_quadrature():
    first = ((0.0, 1.0), (0.0, 1.0), (0.0, 1.0))
    second = ((5.0, 6.0), (3.0, 4.0), (2.0, 3.5))
    nodes, weights = np.polynomial.legendre.leggauss(8)

    def points(box):
        axes = [((low + high) / 2 + (high - low) / 2 * nodes, (high - low) / 2 * weights)
                for low, high in box]
        grid = np.stack(np.meshgrid(*[a for a, _ in axes], indexing="ij"), -1).reshape(-1, 3)
        return grid, np.einsum("i,j,k", *[w for _, w in axes]).ravel()

    (p1, w1), (p2, w2) = points(first), points(second)
    distance = np.linalg.norm(p1[:, None] - p2[None], axis=2)
    value = (w1[:, None] * w2[None] / distance).sum() / 1.5
    assert filament.parallel_bars(first, second) == pytest.approx(value, rel=1e-9)


def test_distant_boxes_meet_the_centre_filaments():
    first = ((0.0, 10.0), (0.0, 2.5), (0.0, 1.0))
    second = ((5.0, 15.0), (80.0, 82.5), (0.0, 1.0))
    bars = filament.parallel_bars(first, second)
    lines = filament.parallel_filaments(np.array(0.0), np.array(10.0), np.array(5.0),
                                        np.array(15.0), np.array(80.0))
    # the section shifts ln d by about (w^2 - t^2) / (12 d^2), 7e-5 here
    assert bars == pytest.approx(lines, rel=5e-4)


def skew_neumann(start1, end1, z1, start2, end2, z2):
    """Double integral of dl1 . dl2 / r by scipy, in um."""
    first, second = np.array([*start1, z1]), np.array([*start2, z2])
    span1, span2 = np.array([*end1, z1]) - first, np.array([*end2, z2]) - second

    def inverse(t, s):
        return 1 / np.linalg.norm(first + s * span1 - second - t * span2)

    value, _ = integrate.dblquad(inverse, 0, 1, 0, 1, epsabs=1e-12, epsrel=1e-11)
    return value * (span1 @ span2)


@pytest.mark.parametrize("start2, end2, height", [
    ((12, 3), (20, 11), 0.0),       # 45 degrees, apart
    ((20, 11), (12, 3), 2.0),       # reversed, one layer apart
    ((-3, 5), (4, 12), 5.3),        # lines cross beside both, TopMetal1 to TopMetal2
    ((10, 0), (3, 7), 1.0),         # meeting at a bend, 135 degrees
])
def test_inclined_filaments_against_neumann(start2, end2, height):
    start1, end1 = np.array([[0.0, 0.0]]), np.array([10.0, 0.0])
    u2 = np.subtract(end2, start2) / math.dist(start2, end2)
    value = filament.inclined_filaments(start1, np.array([[1.0, 0.0]]), np.array([10.0]),
                                        np.array([start2], float), np.array([u2]),
                                        np.array([math.dist(start2, end2)]),
                                        np.array([height]))
    assert value[0] == pytest.approx(skew_neumann((0, 0), end1, 0, start2, end2, height),
                                     rel=1e-7)


def test_inclined_filaments_in_one_plane_meet_greenhouse():
    first = Segment((0, 0), (10, 0), "TopMetal2", 2)
    second = Segment((12, 3), (20, 11), "TopMetal2", 2)
    value = filament.inclined_filaments(
        np.array([first.start]), np.array([first.direction]), np.array([first.length]),
        np.array([second.start]), np.array([second.direction]), np.array([second.length]),
        np.array([0.0]))
    assert value[0] * 1e-13 == pytest.approx(greenhouse.mutual(first, second), rel=1e-9)


# ------------------------------------------------------------------------------
# Straight bars
# ------------------------------------------------------------------------------

def test_straight_bar_at_dc(tmp_path):
    gds = draw_case(tmp_path, **BAR)
    network = filament.from_layout(gds, "case")
    assert network.size == 10 * 8 * 3
    result, = filament.impedance(network, [0.0])
    assert result.resistance == pytest.approx(SHEET_TM2 * 100 / 2, rel=1e-12)
    assert result.inductance == pytest.approx(greenhouse.self_inductance(100, 2, 3), rel=0.01)


def test_bridge_adds_its_cuts(tmp_path):
    gds = draw_case(tmp_path, **BRIDGE)
    network = filament.from_layout(gds, "case")
    assert [ohm for _, _, ohm in network.vias] == [inductor.TOPVIA2_OHM] * 2
    result, = filament.impedance(network, [0.0])
    squares = SHEET_TM2 * (9 + 11) / 2 + SHEET_TM1 * 10 / 2
    assert result.resistance == pytest.approx(squares + 2 * inductor.TOPVIA2_OHM, rel=1e-12)


def test_parallel_bars_meet_greenhouse():
    # out on y = 0, back on y = 10, so the two long bars carry opposite currents
    out = Segment((0, 0), (100, 0), "TopMetal2", 2.0)
    back = Segment((100, 10), (0, 10), "TopMetal2", 2.0)
    path = [out, Segment((100, 0), (100, 10), "TopMetal2", 2.0), back]
    network = filament.discretise(path, [])
    matrix = filament.inductance_matrix(network)
    bars = 10 * 8 * 3
    mutual = matrix[:bars, -bars:].sum() / (8 * 3) ** 2
    assert mutual < 0
    assert mutual == pytest.approx(greenhouse.mutual(out, back), rel=0.01)


def test_wide_bar_crowds_with_frequency():
    # skin depth in TopMetal2 is 29 um at 10 MHz, 1.9 um at 2.45 GHz
    network = filament.discretise([Segment((0, 0), (0, 100), "TopMetal2", 10.0)], [])
    dc, low, mid, high = filament.impedance(network, [0.0, 10e6, 2.45e9, 7.35e9])
    assert low.resistance == pytest.approx(dc.resistance, rel=0.01)
    assert dc.resistance < mid.resistance < high.resistance
    assert dc.inductance > mid.inductance > high.inductance


def test_dc_inductance_is_the_low_frequency_limit(tmp_path):
    gds, _ = draw_spiral(tmp_path, 5.0, 2.0, 60.0, 2)
    network = filament.from_layout(gds, "top", strips=4, layers=2)
    dc, low = filament.impedance(network, [0.0, 1e6])
    assert low.inductance == pytest.approx(dc.inductance, rel=1e-4)
    assert low.resistance == pytest.approx(dc.resistance, rel=1e-4)


# ------------------------------------------------------------------------------
# Drawn spirals
# ------------------------------------------------------------------------------

def test_landings_follow_the_drawn_cuts(tmp_path):
    gds, geometry = draw_spiral(tmp_path, 8.0, 2.0, 100.0, 3)
    network = filament.from_layout(gds, "top", strips=1, layers=1)
    cuts = [crossing.vias for crossing in geometry.crossings for _ in range(2)]
    assert [inductor.TOPVIA2_OHM / ohm for _, _, ohm in network.vias] == pytest.approx(cuts)


def test_spiral_dc_meets_greenhouse(tmp_path):
    # found 0.982 of the Greenhouse sum at 3 um, whose mutual terms are centre filaments
    gds, _ = draw_spiral(tmp_path, 5.0, 2.0, 60.0, 2)
    result, = filament.impedance(filament.from_layout(gds, "top", strips=4, layers=2), [0.0])
    path = greenhouse.segments(gds, "top")
    assert result.inductance == pytest.approx(greenhouse.inductance(path, 3.0), rel=0.03)


def test_refinement_converges(tmp_path):
    gds, _ = draw_spiral(tmp_path, 5.0, 2.0, 60.0, 2)
    coarse, = filament.impedance(filament.from_layout(gds, "top", strips=4), [2.45e9])
    fine, = filament.impedance(filament.from_layout(gds, "top", strips=8), [2.45e9])
    assert fine.inductance == pytest.approx(coarse.inductance, rel=0.01)


@pytest.fixture(scope="module")
def feed(tmp_path_factory, root):
    """The DC feed as the review computed it (w 20, s 2, d 214, 2 turns)."""
    sizes = files.load_toml(root / "tests/fixtures/feed_spiral_field.toml")["spiral"]
    spec = spiral.SpiralSpec(sizes["width"], sizes["space"], sizes["inner"], sizes["turns"])
    layout, _ = spiral.draw_alone(spec, spiral_feed.CELL)
    gds = tmp_path_factory.mktemp("feed") / "spiral_feed.gds"
    layout.write(str(gds))
    network = filament.from_layout(gds, spiral_feed.CELL, strips=8, layers=3, piece=10.0)
    return {result.frequency: result for result in filament.impedance(network, list(REVIEW))}


def test_feed_spiral_at_dc_meets_the_review(feed):
    inductance, resistance = REVIEW[0.0]
    assert feed[0.0].inductance == pytest.approx(inductance, rel=0.02)
    assert feed[0.0].resistance == pytest.approx(resistance, rel=0.05)


@pytest.mark.xfail(strict=True, reason=(
    "listed miss: at 8 x 3 filaments found 1.679 nH and 1.380 ohm at 2.45 GHz against "
    "the review's 1.628 nH and 1.586 ohm (L 3.2 % high, R 13 % low); the refinement "
    "study converges to 1.6765 nH and 1.434 ohm, so refinement does not close it; at DC "
    "1.732 nH and 1.003 ohm agree"))
def test_feed_spiral_at_2g45_meets_the_review(feed):
    inductance, resistance = REVIEW[2.45e9]
    assert feed[2.45e9].inductance == pytest.approx(inductance, rel=0.02)
    assert feed[2.45e9].resistance == pytest.approx(resistance, rel=0.05)


# ------------------------------------------------------------------------------
# Bad input fails
# ------------------------------------------------------------------------------

def test_missing_and_garbled_layouts_fail(tmp_path, root):
    with pytest.raises(FilamentError, match="layout is missing"):
        filament.from_layout(tmp_path / "none.gds", "top")
    with pytest.raises(FilamentError, match="not a readable layout"):
        filament.from_layout(root / "tests/cases/greenhouse_not_gds.txt", "top")
    gds = draw_case(tmp_path, **dict(BAR, marker=None))
    with pytest.raises(FilamentError, match="no IND marker"):
        filament.from_layout(gds, "case")


@pytest.mark.parametrize("strips, layers, piece, message", [
    (0, 3, 10.0, "strips must be"),
    (8, 0, 10.0, "layers must be"),
    (2.5, 3, 10.0, "strips must be"),
    (8, 3, 0.0, "piece length"),
    (8, 3, float("nan"), "piece length"),
])
def test_bad_refinement_fails(strips, layers, piece, message):
    with pytest.raises(FilamentError, match=message):
        filament.discretise([Segment((0, 0), (0, 10), "TopMetal2", 2.0)], [], strips, layers, piece)


# ------------------------------------------------------------------------------
# Graded strips
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("strips", [1, 2, 8, 48])
def test_graded_strips_span_the_track(strips):
    edges = filament.strip_edges(20.0, strips, 0.8)
    assert edges[0] == pytest.approx(-10.0) and edges[-1] == pytest.approx(10.0)
    assert np.all(np.diff(edges) > 0)
    assert np.allclose(edges, -edges[::-1])


def test_graded_strips_are_thinner_at_the_edges():
    widths = np.diff(filament.strip_edges(20.0, 480, 0.8))
    mean = 20.0 / 480
    assert widths[0] == pytest.approx(mean * 0.2, rel=0.03)
    assert widths[240] == pytest.approx(mean * (1 + 0.8 * (math.pi / 2 - 1)), rel=0.01)
    assert np.allclose(np.diff(filament.strip_edges(20.0, 8, 0.0)), 2.5)


def test_graded_bar_keeps_its_dc_resistance():
    bar = [Segment((0, 0), (0, 100), "TopMetal2", 20.0)]
    uniform = filament.impedance(filament.discretise(bar, [], 8, 3), [0.0])[0]
    graded = filament.impedance(filament.discretise(bar, [], 8, 3, grading=0.8), [0.0])[0]
    assert graded.resistance == pytest.approx(SHEET_TM2 * 100 / 20, rel=1e-9)
    assert graded.resistance == pytest.approx(uniform.resistance, rel=1e-9)
    assert graded.inductance == pytest.approx(uniform.inductance, rel=1e-3)


@pytest.mark.parametrize("grading", [-0.01, 1.0, float("nan"), "0.5"])
def test_bad_grading_fails(grading):
    with pytest.raises(FilamentError, match="grading must be"):
        filament.discretise([Segment((0, 0), (0, 10), "TopMetal2", 2.0)], [], 8, 3,
                            grading=grading)


@pytest.mark.parametrize("piece, count", [(10.0, 1), (9.99, 2), (1e-3, 10000)])
def test_smallest_refinement_and_piece_count(piece, count):
    network = filament.discretise([Segment((0, 0), (0, 10), "TopMetal2", 2.0)], [], 1, 1, piece)
    assert network.size == count
    assert network.resistance.sum() == pytest.approx(SHEET_TM2 * 10 / 2, rel=1e-12)


@pytest.mark.parametrize("value", [-1.0, float("nan"), float("inf"), "2.45e9"])
def test_bad_frequency_fails(value):
    network = filament.discretise([Segment((0, 0), (0, 10), "TopMetal2", 2.0)], [], 1, 1)
    with pytest.raises(FilamentError, match="frequency must be"):
        filament.impedance(network, [0.0, value])


def test_broken_path_and_missing_cuts_fail():
    with pytest.raises(FilamentError, match="breaks"):
        filament.discretise([Segment((0, 0), (0, 10), "TopMetal2", 2.0),
                             Segment((0, 11), (0, 20), "TopMetal2", 2.0)], [])
    bridge = [Segment((0, 0), (0, 10), "TopMetal2", 2.0),
              Segment((0, 10), (0, 20), "TopMetal1", 2.0)]
    with pytest.raises(FilamentError, match="changes layer 1 times, 0 cut counts"):
        filament.discretise(bridge, [])
    with pytest.raises(FilamentError, match="has 0 TopVia2 cuts"):
        filament.discretise(bridge, [0])


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def test_cli(tmp_path, capsys, root):
    gds = draw_case(tmp_path, **BAR)
    assert filament.main([str(gds), "case", "--strips", "2", "--layers", "1",
                          "--freq", "0", "2.45e9"]) == 0
    out = capsys.readouterr().out
    lines = re.findall(r"^freq_hz = (\S+)\s+l_nh = (\S+)\s+r_ohm = (\S+)", out, re.M)
    assert [float(f) for f, _, _ in lines] == [0.0, 2.45e9]
    assert float(lines[0][2]) == pytest.approx(0.55, abs=1e-4)
    assert re.search(r"^seconds = \d+\.\d$", out, re.M)
    assert filament.main([str(root / "tests/cases/greenhouse_not_gds.txt"), "top"]) == 2
    assert "not a readable layout" in capsys.readouterr().err
    assert filament.main([str(gds), "case", "--strips", "0"]) == 2
    assert "strips must be" in capsys.readouterr().err
