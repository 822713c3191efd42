# ==============================================================================
# test_spiral.py   Spiral generator rules and drawn geometry
# ==============================================================================

import math

import klayout.db as db
import pytest

from spokelay import inductor, kit, spiral


def drawn(tmp_path, *args, **kwargs):
    layout = db.Layout()
    layout.dbu = 0.001
    spec = spiral.SpiralSpec(*args, **kwargs)
    geometry = spiral.draw(layout, spec, "top")
    path = tmp_path / f"{spec.name}.gds"
    layout.write(str(path))
    return layout, geometry, path


def region(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(layout.layer(*kit.LAYERS[name]))).merged()


# ------------------------------------------------------------------------------
# Kit's deck
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("args", [(2.0, 2.1, 40.0, 3, "octagon"), (5.0, 2.5, 50.0, 4, "square"),
                                  (2.0, 2.1, 15.48, 1, "octagon")])
def test_kit_deck_extracts_the_request(tmp_path, args):
    _, _, path = drawn(tmp_path, *args)
    found = inductor.deck_parameters(path, "top", tmp_path / "deck")
    assert found == [{"LA": "LA", "LB": "LB", "w": args[0], "s": args[1], "d": args[2],
                      "nr_r": args[3]}]


# ------------------------------------------------------------------------------
# Drawn geometry
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("turns", [1, 2, 3, 4])
def test_one_topmetal2_piece_per_turn(tmp_path, turns):
    layout, geometry, _ = drawn(tmp_path, 3.0, 2.0, 80.0, turns)
    marker = region(layout, geometry.cell, "IND")
    assert (region(layout, geometry.cell, "TopMetal2") & marker).count() == turns


@pytest.mark.parametrize("shape", ["octagon", "square"])
def test_width_and_space_rules_hold(tmp_path, shape):
    layout, geometry, _ = drawn(tmp_path, 2.0, 2.0, 60.0, 3, shape)
    tm2 = region(layout, geometry.cell, "TopMetal2")
    tm1 = region(layout, geometry.cell, "TopMetal1")
    assert tm2.width_check(2000).is_empty()
    assert tm2.space_check(2000).is_empty()
    assert tm1.width_check(1640).is_empty()
    assert tm1.space_check(1640).is_empty()
    # a grid step more finds the narrowest track and space
    assert not tm2.width_check(2005).is_empty()
    assert not tm2.space_check(2005).is_empty()


def test_every_cut_is_enclosed(tmp_path):
    layout, geometry, _ = drawn(tmp_path, 10.0, 3.0, 120.0, 3)
    cuts = region(layout, geometry.cell, "TopVia2")
    tm1 = region(layout, geometry.cell, "TopMetal1")
    tm2 = region(layout, geometry.cell, "TopMetal2")
    assert cuts.count() == sum(c.vias for c in geometry.crossings) * 2
    assert (cuts.sized(500) - tm1).is_empty()
    assert (cuts.sized(500) - tm2).is_empty()


def test_path_joins_la_to_lb(tmp_path):
    layout, geometry, _ = drawn(tmp_path, 2.0, 2.1, 40.0, 3)
    tm2 = list(region(layout, geometry.cell, "TopMetal2").each())
    tm1 = list(region(layout, geometry.cell, "TopMetal1").each())
    cuts = region(layout, geometry.cell, "TopVia2")
    pieces = [("tm2", p) for p in tm2] + [("tm1", p) for p in tm1]
    links = {i: set() for i in range(len(pieces))}
    for i, (kind_i, a) in enumerate(pieces):
        for j, (kind_j, b) in enumerate(pieces):
            if kind_i != kind_j and not (cuts & db.Region(a) & db.Region(b)).is_empty():
                links[i].add(j)
    seen, stack = {0}, [0]
    while stack:
        for j in links[stack.pop()] - seen:
            seen.add(j)
            stack.append(j)
    assert len(seen) == len(pieces)


def test_pins_sit_on_the_marker_edge(tmp_path):
    layout, geometry, _ = drawn(tmp_path, 4.0, 2.0, 60.0, 2)
    marker = region(layout, geometry.cell, "IND")
    pins = region(layout, geometry.cell, "IND.pin")
    assert pins.count() == 2
    assert pins.interacting(marker.edges()).count() == 2
    texts = sorted(s.text.string for s in geometry.cell.shapes(
        layout.layer(*kit.LAYERS["IND.text"])).each())
    assert texts == ["LA", "LB"]
    assert geometry.pins["LA"][0] < 0 < geometry.pins["LB"][0]


# ------------------------------------------------------------------------------
# Refused requests
# ------------------------------------------------------------------------------

def test_width_just_under_topmetal2_minimum(tmp_path):
    drawn(tmp_path, 2.0, 2.0, 40.0, 2)
    with pytest.raises(spiral.SpiralError, match="TM2.a"):
        drawn(tmp_path, 1.99, 2.0, 40.0, 2)


def test_space_just_under_topmetal2_minimum(tmp_path):
    with pytest.raises(spiral.SpiralError, match="TM2.b"):
        drawn(tmp_path, 2.0, 1.99, 40.0, 2)


def test_width_just_past_the_slit_limit(tmp_path):
    drawn(tmp_path, 30.0, 2.0, 500.0, 1)
    with pytest.raises(spiral.SpiralError, match="slits"):
        drawn(tmp_path, 30.02, 2.0, 500.0, 1)


@pytest.mark.parametrize("turns", [0, spiral.MAX_TURNS + 1])
def test_turn_count_outside_range(tmp_path, turns):
    with pytest.raises(spiral.SpiralError, match="outside"):
        drawn(tmp_path, 2.0, 2.0, 400.0, turns)


def test_turns_just_do_not_fit(tmp_path):
    # smallest inner diameter that holds a 2 um, 3-turn crossing, in 10 nm steps
    low, high = 10.0, 200.0
    while high - low > 0.01 + 1e-9:
        middle = round((low + high) / 2, 2)
        try:
            drawn(tmp_path, 2.0, 2.1, middle, 3)
            high = middle
        except spiral.SpiralError:
            low = middle
    drawn(tmp_path, 2.0, 2.1, high, 3)
    with pytest.raises(spiral.SpiralError, match="do not fit"):
        drawn(tmp_path, 2.0, 2.1, round(high - 0.01, 2), 3)


def test_current_just_past_the_topmetal1_rule(tmp_path):
    # 2 um of TopMetal1 carries 30 mA, TopMetal2 32 mA
    drawn(tmp_path, 2.0, 2.1, 60.0, 2, current_ma=30.0)
    with pytest.raises(spiral.SpiralError, match="TopMetal1"):
        drawn(tmp_path, 2.0, 2.1, 60.0, 2, current_ma=30.01)


def test_current_lengthens_the_landing(tmp_path):
    _, plain, _ = drawn(tmp_path, 2.0, 2.1, 60.0, 2)
    _, rated, _ = drawn(tmp_path, 2.0, 2.1, 60.0, 2, current_ma=25.0)
    assert plain.crossings[0].vias == 1
    assert rated.crossings[0].vias * kit.CUT_CURRENT_MA["TopVia2"] >= 25.0


@pytest.mark.parametrize("bad", [
    dict(shape="hexagon"), dict(width=float("nan")), dict(width="2"), dict(turns=2.5),
    dict(turns=True), dict(inner=-1.0), dict(current_ma=-1.0)])
def test_garbled_requests(tmp_path, bad):
    values = dict(width=2.0, space=2.0, inner=60.0, turns=2)
    values.update(bad)
    with pytest.raises(spiral.SpiralError):
        drawn(tmp_path, **values)


def test_off_grid_request_is_snapped(tmp_path):
    _, geometry, _ = drawn(tmp_path, 2.004, 2.0, 60.0, 2)
    assert geometry.width == 2.0
    assert math.isclose(geometry.outer, 60.0 + 4 * 2.0 + 2 * 2.0)


# GatPoly nofill of a large spiral, GFil.i
def nofill_pieces(layout, cell, name="GatPoly"):
    number, datatype = kit.NOFILL[name]
    return list(db.Region(cell.shapes(layout.layer(number, datatype))).merged().each())


def test_large_spiral_nofill_is_tiled_under_the_rule():
    layout = db.Layout()
    layout.dbu = 0.001
    geometry = spiral.draw(layout, spiral.SpiralSpec(25.5, 2.0, 580.22, 1), "big")
    pieces = nofill_pieces(layout, geometry.cell)
    assert len(pieces) > 1
    assert all(max(piece.bbox().width(), piece.bbox().height()) <= 400_000 for piece in pieces)
    other = nofill_pieces(layout, geometry.cell, "Metal1")
    assert len(other) == 1


def test_small_spiral_nofill_is_one_shape():
    layout = db.Layout()
    layout.dbu = 0.001
    geometry = spiral.draw(layout, spiral.SpiralSpec(20.0, 2.0, 214.0, 2), "small")
    assert len(nofill_pieces(layout, geometry.cell)) == 1
