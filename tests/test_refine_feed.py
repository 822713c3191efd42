# ==============================================================================
# test_refine_feed.py   Extrapolation of the filament refinement study
# ==============================================================================

import pytest

import refine_feed
from refine_feed import StudyError, richardson

STEPS = [1 / 8, 1 / 16, 1 / 32, 1 / 48]


def series(limit, a, p, steps=STEPS):
    return [limit + a * h ** p for h in steps]


# ------------------------------------------------------------------------------
# Richardson limit
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("a", [2.0, -2.0])
def test_limit_of_an_exact_series(a):
    limit, order = richardson(STEPS, series(1.4, a, 1.5))
    assert limit == pytest.approx(1.4, rel=1e-9)
    assert order == pytest.approx(1.5, rel=1e-6)


def test_limit_ignores_the_order_of_the_points():
    values = series(1.4, 2.0, 2.0)
    forward = richardson(STEPS, values)
    backward = richardson(STEPS[::-1], values[::-1])
    assert forward == pytest.approx(backward, rel=1e-12)


@pytest.mark.parametrize("order, refused", [(3.95, False), (4.05, True), (0.52, False),
                                            (0.48, True)])
def test_order_just_inside_and_past_its_bounds(order, refused):
    values = series(1.0, 0.5, order, [10.0, 5.0, 2.5])
    if refused:
        with pytest.raises(StudyError, match="order outside"):
            richardson([10.0, 5.0, 2.5], values)
    else:
        assert richardson([10.0, 5.0, 2.5], values)[1] == pytest.approx(order, rel=1e-6)


def test_values_that_turn_back_are_refused():
    with pytest.raises(StudyError, match="monotonically"):
        richardson([10.0, 5.0, 2.5], [1.0, 1.1, 1.05])


@pytest.mark.parametrize("steps, values", [([1.0, 0.5], [1.0, 2.0]),
                                           ([1.0, 0.5, 0.5], [1.0, 2.0, 3.0]),
                                           ([1.0, 0.5, 0.0], [1.0, 2.0, 3.0]),
                                           ([1.0, 0.5, 0.25], [1.0, 2.0])])
def test_garbled_points_are_refused(steps, values):
    with pytest.raises(StudyError):
        richardson(steps, values)


def test_flat_values_give_their_value():
    assert richardson([10.0, 5.0, 2.5], [1.2, 1.2, 1.2])[0] == 1.2


# ------------------------------------------------------------------------------
# Axis sum and additivity
# ------------------------------------------------------------------------------

def synthetic(strips, layers, piece, grading=refine_feed.GRADED):
    """A figure with a separable error on each axis."""
    value = 1.5 + 0.8 / strips ** 1.5 - 0.3 / layers ** 2 + 0.001 * piece ** 2
    return {"strips": strips, "layers": layers, "piece_um": piece, "grading": grading,
            "l_nh": [value, value], "r_ohm": [value, value]}


def rows():
    return [synthetic(*setting) for setting in refine_feed.SETTINGS]


def test_axis_sum_meets_a_separable_limit():
    figures = refine_feed.extrapolate(rows())
    assert figures["r_ohm@2.45e+09"]["limit"] == pytest.approx(1.5, rel=1e-6)
    checks = refine_feed.additivity(rows())
    assert checks and all(abs(check["error"]) < 1e-12 for check in checks)


def test_missing_base_or_axis_fails():
    without_base = [row for row in rows() if refine_feed.key_of(row) != refine_feed.BASE]
    with pytest.raises(StudyError, match="base setting"):
        refine_feed.extrapolate(without_base)
    without_layers = [row for row in rows() if row["layers"] != 9]
    with pytest.raises(StudyError, match="axis layers"):
        refine_feed.extrapolate(without_layers)


def test_axis_that_turns_back_keeps_its_finest_run():
    made = rows()
    for row in made:
        if (row["strips"], row["layers"], row["grading"]) == (8, 3, refine_feed.GRADED) \
                and row["piece_um"] == 2.5:
            row["r_ohm"] = [value + 0.03 for value in row["r_ohm"]]
    figures = refine_feed.extrapolate(made)
    piece = figures["r_ohm@2.45e+09"]["axes"]["piece"]
    assert piece["order"] is None
    assert piece["limit"] == piece["finest"]
    assert piece["band"] > 0.01
