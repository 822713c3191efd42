# ==============================================================================
# test_greenhouse.py   Partial inductance sum on bars and drawn spirals
# ==============================================================================

import math
import re

import klayout.db as db
import pytest
from scipy import integrate

import spiral_cases
from spokelay import inductor, greenhouse, kit, spiral
from spokelay.greenhouse import GreenhouseError, Segment

MU0 = 4e-7 * math.pi

# modified Wheeler coefficients (K1, K2); the octagon row is the one quoted
# from Mohan, Hershenson, Boyd and Lee, whose paper was not read here
WHEELER = {"octagon": (2.25, 3.55), "square": (2.34, 2.75)}


def bar(x0, y0, x1, y1, width=2.0, layer="TopMetal2"):
    return Segment((x0, y0), (x1, y1), layer, width)


def wheeler(geometry, k1, k2):
    outer, inner = geometry.outer, geometry.inner
    average = (outer + inner) / 2
    fill = (outer - inner) / (outer + inner)
    return k1 * MU0 * geometry.turns ** 2 * average * 1e-6 / (1 + k2 * fill)


def draw_case(tmp_path, tm2=(), tm1=(), vias=(), pins=(("LA", 0, 0.5), ("LB", 10, 0.5)),
              marker=(-5, -1, 15, 35), name="case"):
    return spiral_cases.draw_case(tmp_path, tm2, tm1, vias, pins, marker, name)


def draw_spiral(tmp_path, width, space, inner, turns, shape="octagon", change=None):
    layout = db.Layout()
    layout.dbu = 0.001
    geometry = spiral.draw(layout, spiral.SpiralSpec(width, space, inner, turns, shape), "top")
    if change:
        change(layout, geometry.cell)
    path = tmp_path / f"spiral_{shape}_{turns}.gds"
    layout.write(str(path))
    return path, geometry


def points(path):
    return [tuple(round(v, 6) for v in s.start) for s in path] + \
        [tuple(round(v, 6) for v in path[-1].end)]


# ------------------------------------------------------------------------------
# Partial inductances against hand values
# ------------------------------------------------------------------------------

def test_bar_self_inductance_by_hand():
    # l = 100 um = 0.01 cm, w + t = 2 + 3 = 5 um
    # ln(2 l / (w + t)) = ln 40 = 3.688879
    # 3.688879 + 0.50049 + 5 / 300 = 4.206036
    # L = 2 x 0.01 x 4.206036 = 0.0841207 nH
    assert greenhouse.self_inductance(100, 2, 3) == pytest.approx(0.0841207e-9, rel=1e-5)
    assert greenhouse.inductance([bar(0, 0, 0, 100)]) == pytest.approx(0.0841207e-9, rel=1e-5)


def test_parallel_filaments_against_grover():
    # Grover, equal parallel filaments side by side, l = 100 um = 0.01 cm, d = 10 um
    # M = 0.002 l [ln(l/d + sqrt(1 + l^2/d^2)) - sqrt(1 + d^2/l^2) + d/l] uH
    # ln(10 + sqrt(101)) = 2.998223, sqrt(1.01) = 1.004988
    # 2.998223 - 1.004988 + 0.1 = 2.093235
    # M = 0.002 x 0.01 x 2.093235 uH = 41.8647 pH
    first = bar(0, 0, 100, 0)
    assert greenhouse.mutual(first, bar(0, 10, 100, 10)) == pytest.approx(41.8647e-12, rel=1e-5)
    assert greenhouse.mutual(first, bar(100, 10, 0, 10)) == pytest.approx(-41.8647e-12, rel=1e-5)
    assert greenhouse.mutual(bar(100, 10, 0, 10), first) == pytest.approx(-41.8647e-12, rel=1e-5)


def neumann(first, second):
    """Double integral of dl1 . dl2 / r by scipy, in H."""
    (ax, ay), (bx, by) = first.start, first.end
    (cx, cy), (dx, dy) = second.start, second.end

    def inverse(t, s):
        x = ax + s * (bx - ax) - cx - t * (dx - cx)
        y = ay + s * (by - ay) - cy - t * (dy - cy)
        return 1 / math.hypot(x, y)

    value, _ = integrate.dblquad(inverse, 0, 1, 0, 1, epsabs=1e-12, epsrel=1e-11)
    along = (bx - ax) * (dx - cx) + (by - ay) * (dy - cy)
    return 1e-7 * along * value * 1e-6


@pytest.mark.parametrize("second", [
    bar(12, 3, 20, 11),         # 45 degrees, apart
    bar(20, 11, 12, 3),         # the same, current reversed
    bar(-3, 5, 4, 12),          # 45 degrees, lines cross beside both
    bar(15, 5, 3, 5),           # parallel, offset and reversed
    bar(12, 0, 20, 0),          # on one line, apart
])
def test_mutual_against_neumann_integral(second):
    first = bar(0, 0, 10, 0)
    assert greenhouse.mutual(first, second) == pytest.approx(neumann(first, second), rel=1e-7)


def test_filaments_meeting_at_a_bend_against_grover():
    # Grover, filaments meeting at a point: l = m = 10 um, rays 135 degrees apart,
    # so the current turns by 45 degrees and cos 45 = 0.707107
    # n^2 = 100 + 100 - 200 cos 135 = 341.421, n = 18.47759
    # atanh(10 / 28.47759) = 0.3667587
    # M = 0.002 x 0.707107 x 2 x 10e-4 x 0.3667587 uH = 1.03735 pH
    side = 10 / math.sqrt(2)
    first, second = bar(0, 0, 10, 0), bar(10, 0, 10 + side, side)
    assert greenhouse.mutual(first, second) == pytest.approx(1.03735e-12, rel=1e-5)
    assert greenhouse.mutual(first, bar(10 + side, side, 10, 0)) == pytest.approx(-1.03735e-12, rel=1e-5)


def test_perpendicular_filaments_couple_nothing():
    assert greenhouse.mutual(bar(0, 0, 10, 0), bar(10, 0, 10, 10)) == 0.0
    assert greenhouse.mutual(bar(0, 0, 10, 0), bar(5, -5, 5, 5)) == 0.0


def test_split_bar_sums_to_the_whole():
    # halves plus twice their mutual differ from the whole by the (w + t) / (3 l) terms only
    whole = greenhouse.inductance([bar(0, 0, 0, 100)])
    halves = greenhouse.inductance([bar(0, 0, 0, 50), bar(0, 50, 0, 100)])
    assert halves == pytest.approx(whole, rel=0.01)


def test_square_loop_against_grover():
    # Grover, square of rectangular section: L = 0.008 a [ln(a/(b + c)) + 0.2235 (b + c)/a + 0.726] uH
    # a = 100 um = 0.01 cm, b + c = 5 um: ln 20 = 2.995732, 0.2235 x 0.05 = 0.011175
    # L = 0.008 x 0.01 x 3.732907 uH = 298.633 pH
    loop = [bar(0, 0, 100, 0), bar(100, 0, 100, 100), bar(100, 100, 0, 100), bar(0, 100, 0, 0)]
    assert greenhouse.inductance(loop, 3.0) == pytest.approx(298.633e-12, rel=0.02)


def test_bad_bars_fail():
    with pytest.raises(GreenhouseError, match="positive"):
        greenhouse.self_inductance(0, 2, 3)
    with pytest.raises(GreenhouseError, match="no segments"):
        greenhouse.inductance([])
    with pytest.raises(GreenhouseError, match="overlap"):
        greenhouse.mutual(bar(0, 0, 10, 0), bar(5, 0, 15, 0))


# ------------------------------------------------------------------------------
# Path recovery on small drawn cases
# ------------------------------------------------------------------------------

U_TRACK = [(-1, 0, 1, 21), (-1, 19, 11, 21), (9, 0, 11, 21)]


def test_u_track_runs_from_la_to_lb(tmp_path):
    path = greenhouse.segments(draw_case(tmp_path, tm2=U_TRACK), "case")
    assert points(path) == [(0, 0), (0, 20), (10, 20), (10, 0)]
    assert all(s.layer == "TopMetal2" and s.width == pytest.approx(2.0) for s in path)


def test_swapped_pins_reverse_the_path(tmp_path):
    gds = draw_case(tmp_path, tm2=U_TRACK, pins=(("LB", 0, 0.5), ("LA", 10, 0.5)))
    assert points(greenhouse.segments(gds, "case")) == [(10, 0), (10, 20), (0, 20), (0, 0)]


BRIDGE = dict(tm2=[(-1, 0, 1, 10), (-1, 18, 1, 30)], tm1=[(-1, 8, 1, 20)],
              vias=[(-0.45, 8.55, 0.45, 9.45), (-0.45, 18.55, 0.45, 19.45)],
              pins=(("LA", 0, 0.5), ("LB", 0, 29.5)))


def test_bridge_is_cut_at_the_via_centres(tmp_path):
    path = greenhouse.segments(draw_case(tmp_path, **BRIDGE), "case")
    assert points(path) == [(0, 0), (0, 9), (0, 19), (0, 30)]
    assert [s.layer for s in path] == ["TopMetal2", "TopMetal1", "TopMetal2"]


def test_bridge_without_vias_is_broken(tmp_path):
    gds = draw_case(tmp_path, **dict(BRIDGE, vias=[]))
    with pytest.raises(GreenhouseError, match="short of LB"):
        greenhouse.segments(gds, "case")


# a section 4 % wider is still the track, 6 % wider is not
@pytest.mark.parametrize("half, fails", [(1.04, False), (1.06, True)])
def test_width_tolerance(tmp_path, half, fails):
    tm2 = [(-1, 0, 1, 10), (-half, 10, half, 20), (-1, 20, 1, 30)]
    gds = draw_case(tmp_path, tm2=tm2, pins=(("LA", 0, 0.5), ("LB", 0, 29.5)))
    if fails:
        with pytest.raises(GreenhouseError, match="no opposite edge"):
            greenhouse.segments(gds, "case")
    else:
        assert points(greenhouse.segments(gds, "case")) == [(0, 0), (0, 30)]


# a side may run one width past its opposite edge, as at the outside of a bend
@pytest.mark.parametrize("overhang, fails", [(2.0, False), (2.2, True)])
def test_unpaired_end_of_a_side(tmp_path, overhang, fails):
    tm2 = [(-1, 0, 1, 30), (-1, 30, -0.5, 30 + overhang)]
    gds = draw_case(tmp_path, tm2=tm2, pins=(("LA", 0, 0.5), ("LB", 0, 29.5)))
    if fails:
        with pytest.raises(GreenhouseError, match="no opposite edge"):
            greenhouse.segments(gds, "case")
    else:
        assert points(greenhouse.segments(gds, "case")) == [(0, 0), (0, 30)]


@pytest.mark.parametrize("long_width, short_width", [(2.0, 3.0), (3.0, 2.0)])
def test_track_width_follows_the_longer_track(long_width, short_width):
    tracks = db.Region()
    tracks.insert(db.Box(0, 0, round(long_width * 1000), 100000))
    tracks.insert(db.Box(50000, 0, 50000 + round(short_width * 1000), 20000))
    assert greenhouse.track_width(tracks, 0.001) == pytest.approx(long_width)


# ------------------------------------------------------------------------------
# Drawn spirals
# ------------------------------------------------------------------------------

def drawn_length(gds):
    """TopMetal2 and TopMetal1 area inside IND and the pin boxes over the width."""
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell("top")

    def shapes(key):
        return db.Region(cell.begin_shapes_rec(layout.layer(*kit.LAYERS[key]))).merged()

    scope = shapes("IND") + shapes("IND.pin")
    area = sum((shapes(key) & scope).area() for key in ("TopMetal2", "TopMetal1"))
    return area * layout.dbu ** 2


def test_three_turn_octagon_path(tmp_path):
    gds, geometry = draw_spiral(tmp_path, 2.0, 2.1, 40.0, 3)
    path = greenhouse.segments(gds, "top")

    # from LA to LB without a break
    assert path[0].start == pytest.approx((geometry.pins["LA"][0], -geometry.ind_half - 1))
    assert path[-1].end == pytest.approx((geometry.pins["LB"][0], -geometry.ind_half - 1))
    for first, second in zip(path, path[1:]):
        assert math.dist(first.end, second.start) < 1e-9

    # 8 sides a turn, the outer bottom split by the leads, 2 leads,
    # and per crossing 2 more flats, the TopMetal2 slant and 3 TopMetal1 spans
    assert len(path) == 8 * 3 + 1 + 2 + 2 * 6
    assert sum(s.layer == "TopMetal1" for s in path) == 2 * 3

    # the landings overlap, so the drawn area runs a little long
    length = sum(s.length for s in path)
    assert length == pytest.approx(drawn_length(gds) / geometry.width, rel=0.03)


@pytest.mark.parametrize("shape, width, space, inner, turns", [
    ("octagon", 2.0, 2.1, 40.0, 3),
    ("square", 10.0, 3.0, 80.0, 2),
])
def test_spiral_against_modified_wheeler(tmp_path, shape, width, space, inner, turns):
    # found 0.884 and 0.925 of Wheeler at 3 um thickness; Wheeler has no thickness term
    gds, geometry = draw_spiral(tmp_path, width, space, inner, turns, shape)
    value = greenhouse.inductance(greenhouse.segments(gds, "top"), 3.0)
    assert 0.80 < value / wheeler(geometry, *WHEELER[shape]) < 1.05


def test_thin_octagon_meets_wheeler(tmp_path):
    # found 0.999 at 0.1 um thickness
    gds, geometry = draw_spiral(tmp_path, 2.0, 2.1, 40.0, 3)
    value = greenhouse.inductance(greenhouse.segments(gds, "top"), 0.1)
    assert value == pytest.approx(wheeler(geometry, *WHEELER["octagon"]), rel=0.03)


def test_three_turn_octagon_against_the_model_wheeler(tmp_path):
    # the sum caught a first model draft that used K1 = 3.57 for octagons (ratio 0.557)
    gds, geometry = draw_spiral(tmp_path, 2.0, 2.1, 40.0, 3)
    value = greenhouse.inductance(greenhouse.segments(gds, "top"), 3.0)
    outer = inductor.outer_diameter(2.0, 2.1, 40.0, 3)
    assert 0.80 < value / inductor.wheeler("octagon", 3, 40.0, outer) < 1.05


def test_one_more_turn_raises_the_inductance(tmp_path):
    three, _ = draw_spiral(tmp_path, 2.0, 2.1, 40.0, 3)
    four, _ = draw_spiral(tmp_path, 2.0, 2.1, 40.0, 4)
    assert greenhouse.inductance(greenhouse.segments(four, "top")) > \
        1.2 * greenhouse.inductance(greenhouse.segments(three, "top"))


# ------------------------------------------------------------------------------
# Bad layouts fail
# ------------------------------------------------------------------------------

def clear(key):
    def change(layout, cell):
        cell.shapes(layout.layer(*kit.LAYERS[key])).clear()
    return change


def cut_lead(layout, cell):
    layer = layout.layer(*kit.LAYERS["TopMetal2"])
    tracks = db.Region(cell.shapes(layer)) - db.Region(db.DBox(1, -40, 4, -39).to_itype(layout.dbu))
    cell.shapes(layer).clear()
    cell.shapes(layer).insert(tracks)


def add_pad(layout, cell):
    cell.shapes(layout.layer(*kit.LAYERS["TopMetal2"])).insert(db.DBox(-32, -5, -22, 5).to_itype(layout.dbu))


@pytest.mark.parametrize("change, message", [
    (clear("IND"), "no IND marker"),
    (clear("IND.text"), "needs one IND label LA"),
    (clear("IND.pin"), "not on an IND pin box"),
    (clear("TopMetal2"), "no TopMetal2"),
    (clear("TopVia2"), "short of LB"),
    (cut_lead, "short of LB"),
    (add_pad, "no opposite edge"),
])
def test_broken_spirals_fail(tmp_path, change, message):
    gds, _ = draw_spiral(tmp_path, 2.0, 2.1, 40.0, 3, change=change)
    with pytest.raises(GreenhouseError, match=message):
        greenhouse.segments(gds, "top")


def test_missing_cell_and_files_fail(tmp_path, root):
    gds, _ = draw_spiral(tmp_path, 2.0, 2.1, 40.0, 3)
    with pytest.raises(GreenhouseError, match="no cell .nocell."):
        greenhouse.segments(gds, "nocell")
    with pytest.raises(GreenhouseError, match="layout is missing"):
        greenhouse.segments(tmp_path / "none.gds", "top")
    with pytest.raises(GreenhouseError, match="not a readable layout"):
        greenhouse.segments(root / "tests/cases/greenhouse_not_gds.txt", "top")


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def test_cli(tmp_path, capsys, root):
    gds, _ = draw_spiral(tmp_path, 2.0, 2.1, 40.0, 3)
    assert greenhouse.main([str(gds), "top"]) == 0
    out = capsys.readouterr().out
    value = float(re.search(r"^l_nh = (\S+)$", out, re.M).group(1))
    assert value == pytest.approx(greenhouse.inductance(greenhouse.segments(gds, "top")) * 1e9, abs=1e-4)
    assert re.search(r"^segments = 39$", out, re.M)
    assert greenhouse.main([str(root / "tests/cases/greenhouse_not_gds.txt"), "top"]) == 2
    assert "not a readable layout" in capsys.readouterr().err
