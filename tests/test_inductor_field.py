# ==============================================================================
# test_inductor_field.py   inductor2 against field computations of drawn spirals
# ==============================================================================

import math

import klayout.db as db
import numpy as np
import pytest

from spokelay import correction, extract, files, filament, inductor, spiral

# tolerances of the model against the review's field computation
L_TOLERANCE = 0.03
R_TOLERANCE = 0.10

# against the project's filament grid, per frequency above DC (f0 / 3 to 3 f0)
GRID_R_TOLERANCE = (0.05, 0.05, 0.05, 0.09)
GRID_L_TOLERANCE = 0.01


def reference(root):
    return files.load_toml(root / "tests/fixtures/feed_spiral_field.toml")


def deviations(model, field):
    """Relative deviation of each model figure from the field figure."""
    return {key: model[key] / field[key] - 1 for key in field}


def misses(model, field):
    """Figures whose deviation is past the tolerance."""
    limits = {"l_nh": L_TOLERANCE, "r_ohm": R_TOLERANCE}
    return sorted(key for key, value in deviations(model, field).items()
                  if abs(value) > limits[key])


def branch_figures(network, frequency):
    """Series branch without the crossing capacitance, as the field computation
    has none; frequency 0 gives R_dc and L_dc."""
    if frequency == 0:
        return {"l_nh": network.inductance * 1e9, "r_ohm": network.r_dc}
    z = network.series(frequency, crossing=False)
    return {"l_nh": z.imag / (2 * math.pi * frequency) * 1e9, "r_ohm": z.real}


@pytest.fixture(scope="module")
def feed(root, tmp_path_factory):
    """The DC feed that the review computed, drawn and extracted by the project."""
    sizes = reference(root)["spiral"]
    spec = spiral.SpiralSpec(sizes["width"], sizes["space"], sizes["inner"], sizes["turns"])
    layout, _ = spiral.draw_alone(spec, "spiral_feed")
    workdir = tmp_path_factory.mktemp("feed")
    gds = workdir / "spiral_feed.gds"
    layout.write(str(gds))
    spirals, _ = extract.extract(gds, "spiral_feed", ["LA", "LB"], workdir / "out.spice",
                                 workdir / "work")
    m = spirals[0].measured
    return inductor.network(m.width, m.space, m.inner, m.turns, l_dc=spirals[0].l_dc)


# ------------------------------------------------------------------------------
# Review's field computation of the DC-feed spiral
# ------------------------------------------------------------------------------

def test_reference_is_the_feed_drawn_for_point_c(root):
    # the review computed the feed drawn for point C, before its redraw for point D
    values = reference(root)["spiral"]
    assert [values[key] for key in ("width", "space", "inner", "turns")] == [20.0, 2.0, 214.0, 2]


def test_dc_within_the_review(feed, root):
    assert misses(branch_figures(feed, 0), reference(root)["dc"]) == []


@pytest.mark.xfail(strict=True, reason="listed miss: at 2.45 GHz the model follows the "
                   "converged filament computation (1.6765 nH, 1.4338 ohm for the feed), "
                   "which reads 3.0 % above the review's L and 9.6 % below its R; the model "
                   "gives 1.690 nH (+3.8 %, past the 3 % bound) and 1.490 ohm (-6.0 %)")
def test_rf_within_the_review(feed, root):
    field = reference(root)["rf"]
    figures = branch_figures(feed, field["frequency_hz"])
    assert misses(figures, {"l_nh": field["l_nh"], "r_ohm": field["r_ohm"]}) == []


@pytest.mark.parametrize("key, scale", [("l_nh", 1.04), ("r_ohm", 1.11)])
def test_model_copy_just_past_a_bound_fails(feed, root, key, scale):
    figures = branch_figures(feed, 0)
    figures[key] *= scale
    assert misses(figures, reference(root)["dc"]) == [key]


@pytest.mark.parametrize("l_scale, r_scale, expected", [
    (1.029, 1.0, []), (1.031, 1.0, ["l_nh"]), (0.969, 1.0, ["l_nh"]),
    (1.0, 1.099, []), (1.0, 1.101, ["r_ohm"]), (1.0, 0.899, ["r_ohm"]),
    (1.031, 0.899, ["l_nh", "r_ohm"])])
def test_bounds_either_side(l_scale, r_scale, expected):
    field = {"l_nh": 2.0, "r_ohm": 1.0}
    assert misses({"l_nh": 2.0 * l_scale, "r_ohm": 1.0 * r_scale}, field) == expected


def test_missing_figure_fails():
    with pytest.raises(KeyError):
        misses({"l_nh": 1.0}, {"l_nh": 1.0, "r_ohm": 1.0})


# ------------------------------------------------------------------------------
# Project's filament computation
# ------------------------------------------------------------------------------

def grid(root):
    return files.load_json(root / "benches/spiral/peec_grid_converged.json")["spirals"]


def test_grid_was_made_by_its_generators(root):
    table = files.load_json(root / "benches/spiral/peec_grid.json")
    assert table["generator"] == "benches/spiral/peec_grid.py"
    assert len(table["spirals"]) >= 20
    converged = files.load_json(root / "benches/spiral/peec_grid_converged.json")
    assert converged["generator"].startswith("benches/spiral/correct_grid.py")
    assert [(row["w"], row["s"], row["d"], row["n"]) for row in converged["spirals"]] == \
        [(row["w"], row["s"], row["d"], row["n"]) for row in table["spirals"]]


def grid_errors(rows, index):
    """Largest R and L error of the model over the grid at one frequency above DC."""
    r_worst = l_worst = 0.0
    for row in rows:
        sections = inductor.crowding_sections(row["w"], row["s"], row["d"], row["n"],
                                              row["r_ohm"][0], row["r_ohm"][0])
        frequency = row["frequency_hz"][index + 1]
        omega = 2 * math.pi * frequency
        branch = row["r_ohm"][0] + 1j * omega * row["l_h"][0]
        for r_k, l_k in sections:
            branch += inductor._parallel(r_k, omega * l_k) - 1j * omega * l_k
        r_worst = max(r_worst, abs(branch.real / row["r_ohm"][index + 1] - 1))
        l_worst = max(l_worst, abs(branch.imag / omega / row["l_h"][index + 1] - 1))
    return r_worst, l_worst


@pytest.mark.parametrize("index", [
    0, 1, 2,
    pytest.param(3, marks=pytest.mark.xfail(
        strict=True, reason="listed miss: refitted to the converged grid, the model's R "
        "reads up to 9.21 % off at 7.35 GHz against the 9 % bound (L within 0.77 %)"))])
def test_model_against_the_filament_grid(root, index):
    r_worst, l_worst = grid_errors(grid(root), index)
    assert r_worst <= GRID_R_TOLERANCE[index]
    assert l_worst <= GRID_L_TOLERANCE


def test_grid_errors_pick_the_worst_in_either_order(root):
    rows = grid(root)[:2]
    assert grid_errors(rows, 1) == grid_errors(rows[::-1], 1)
    doubled = [dict(rows[0], r_ohm=[rows[0]["r_ohm"][0]] + [2 * r for r in rows[0]["r_ohm"][1:]])]
    assert grid_errors(doubled + rows, 1)[0] > 0.4
    assert grid_errors(rows + doubled, 1)[0] > 0.4


def test_model_against_a_fresh_filament_run(tmp_path, root):
    # the grid's own setting, carried to fine cross-sections as the grid is
    layout = db.Layout()
    layout.dbu = 0.001
    spiral.draw(layout, spiral.SpiralSpec(10.0, 2.0, 100.0, 2), "top")
    gds = tmp_path / "top.gds"
    layout.write(str(gds))
    results = filament.impedance(filament.from_layout(gds, "top"), (0.0, 2.45e9))
    (_, _), (r_factor, l_factor) = correction.factors(10.0, 2.0, 2, (0.0, 2.45e9))
    piece = files.load_json(root / "benches/spiral/peec_grid_converged.json")["piece_excess"]
    r_dc = results[0].resistance
    resistance = r_dc + (results[1].resistance * r_factor - r_dc) * piece
    inductance = results[1].inductance * l_factor
    spirals, _ = extract.extract(gds, "top", ["LA", "LB"], tmp_path / "out.spice",
                                 tmp_path / "work")
    network = inductor.network(10.0, 2.0, 100.0, 2, l_dc=spirals[0].l_dc)
    figures = branch_figures(network, 2.45e9)
    assert figures["r_ohm"] == pytest.approx(resistance, rel=0.06)
    assert figures["l_nh"] == pytest.approx(inductance * 1e9, rel=0.02)


def test_current_sheet_against_greenhouse_across_the_grid(root):
    errors = {(row["w"], row["s"], row["d"], row["n"]):
              inductor.current_sheet(row["n"], row["d"], row["w"], row["s"]) / row["greenhouse_h"] - 1
              for row in grid(root)}
    fitted = [value for (width, _, inner, _), value in errors.items() if width >= 8 and inner >= 60]
    assert max(abs(value) for value in fitted) < 0.04
    assert np.sqrt(np.mean(np.square(fitted))) < 0.015
    assert max(abs(value) for value in errors.values()) < 0.06
