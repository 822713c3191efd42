# ==============================================================================
# test_inductor.py   Spiral measurement, model relations and subcircuit
# ==============================================================================

import math
import re

import klayout.db as db
import pytest

from spokelay import greenhouse, inductor, kit, spice, spiral

MODELS = "libs.tech/ngspice/models"


def drawn(tmp_path, *args, name="top"):
    layout = db.Layout()
    layout.dbu = 0.001
    geometry = spiral.draw(layout, spiral.SpiralSpec(*args), name)
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return layout, geometry, path


# ------------------------------------------------------------------------------
# Geometry read back
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("args", [(2.0, 2.1, 40.0, 3, "octagon"), (2.0, 2.1, 15.48, 1, "octagon"),
                                  (16.0, 2.0, 139.1, 2, "octagon"), (5.0, 2.5, 50.0, 4, "square")])
def test_measured_equals_request(tmp_path, args):
    _, _, path = drawn(tmp_path, *args)
    measured = inductor.measure(path, "top")
    assert (measured.width, measured.space, measured.inner, measured.turns, measured.shape) == args


@pytest.mark.parametrize("args", [(2.0, 2.1, 40.0, 3, "octagon"), (16.0, 2.0, 139.1, 2, "octagon"),
                                  (5.0, 2.5, 50.0, 4, "square")])
def test_closed_form_length_is_the_drawn_length(tmp_path, args):
    _, _, path = drawn(tmp_path, *args)
    measured = inductor.measure(path, "top")
    tm2, tm1 = inductor.lengths(*args)
    landing, _ = inductor.landing_length(args[0])
    assert measured.tm2_area / args[0] == pytest.approx(tm2, rel=0.005)
    assert measured.tm1_area / args[0] == pytest.approx(tm1 + landing * (args[3] - 1), rel=0.01)


def test_one_more_turn_moves_the_model(tmp_path):
    _, _, two = drawn(tmp_path, 4.0, 2.0, 80.0, 2, name="two")
    _, _, three = drawn(tmp_path, 4.0, 2.0, 80.0, 3, name="three")
    small = inductor.from_measured(inductor.measure(two, "two"))
    large = inductor.from_measured(inductor.measure(three, "three"))
    assert inductor.measure(three, "three").turns == 3
    assert large.inductance > 1.5 * small.inductance
    assert large.r_dc > small.r_dc


def test_missing_file(tmp_path):
    with pytest.raises(inductor.InductorError, match="missing"):
        inductor.measure(tmp_path / "none.gds", "top")


def test_garbled_file(tmp_path):
    path = tmp_path / "bad.gds"
    path.write_text("not a layout\n")
    with pytest.raises(inductor.InductorError, match="not a readable layout"):
        inductor.measure(path, "top")


def test_missing_cell(tmp_path):
    _, _, path = drawn(tmp_path, 2.0, 2.0, 40.0, 2)
    with pytest.raises(inductor.InductorError, match="no cell"):
        inductor.measure(path, "other")


def test_missing_marker(tmp_path):
    layout, geometry, path = drawn(tmp_path, 2.0, 2.0, 40.0, 2)
    geometry.cell.shapes(layout.layer(*kit.LAYERS["IND"])).clear()
    layout.write(str(path))
    with pytest.raises(inductor.InductorError, match="one IND marker"):
        inductor.measure(path, "top")


@pytest.mark.parametrize("side", [-1, 1])
def test_unequal_tracks_fail_on_either_side(tmp_path, side):
    layout, geometry, path = drawn(tmp_path, 4.0, 3.0, 80.0, 2)
    outer = geometry.rings[0].outer_half
    # widen the outer turn's flat on one side by half a micron
    x0, x1 = sorted((side * outer, side * (outer + 500)))
    geometry.cell.shapes(layout.layer(*kit.LAYERS["TopMetal2"])).insert(db.Box(x0, -5000, x1, 5000))
    layout.write(str(path))
    with pytest.raises(inductor.InductorError, match="unequal width"):
        inductor.measure(path, "top")


def test_missing_turn_on_one_side_fails(tmp_path):
    layout, geometry, path = drawn(tmp_path, 4.0, 3.0, 80.0, 2)
    inner = geometry.rings[1]
    layer = layout.layer(*kit.LAYERS["TopMetal2"])
    cut = db.Region(geometry.cell.shapes(layer)) - db.Region(
        db.Box(inner.inner_half - 10, -3000, inner.outer_half + 10, 3000))
    geometry.cell.shapes(layer).clear()
    geometry.cell.shapes(layer).insert(cut)
    layout.write(str(path))
    with pytest.raises(inductor.InductorError, match="differ"):
        inductor.measure(path, "top")


# ------------------------------------------------------------------------------
# Corner mapping against hand values
# ------------------------------------------------------------------------------

# rsh_rppd 234, 260, 286 ohm/sq onto 7.5, 11, 14.5 mohm/sq, then 3800 ppm/K
# about 27 C: 14.5 * (1 + 0.0038 * 58) = 17.6958, 7.5 * (1 - 0.0038 * 67) = 5.5905
@pytest.mark.parametrize("rppd, temp, sheet_mohm", [
    (234.0, 27.0, 7.5), (260.0, 27.0, 11.0), (286.0, 27.0, 14.5),
    (234.0, -40.0, 5.5905), (260.0, -40.0, 8.1994), (286.0, -40.0, 10.8083),
    (234.0, 85.0, 9.1530), (260.0, 85.0, 13.4244), (286.0, 85.0, 17.6958)])
def test_topmetal2_sheet_by_corner_and_temperature(rppd, temp, sheet_mohm):
    assert inductor.sheet("TopMetal2", rppd, temp) * 1e3 == pytest.approx(sheet_mohm, abs=5e-4)


def test_topmetal1_sheet_follows_the_same_corner():
    # 15, 18, 21 mohm/sq and 3700 ppm/K: 21 * (1 + 0.0037 * 58) = 25.5066
    assert inductor.sheet("TopMetal1", 260.0, 27.0) == pytest.approx(18e-3)
    assert inductor.sheet("TopMetal1", 286.0, 85.0) == pytest.approx(25.5066e-3, rel=1e-4)


@pytest.mark.parametrize("bad", [float("nan"), "260", None])
def test_garbled_corner(bad):
    with pytest.raises(inductor.InductorError):
        inductor.sheet("TopMetal2", bad, 27.0)
    with pytest.raises(inductor.InductorError):
        inductor.sheet("TopMetal2", 260.0, bad)


def test_crowding_hand_value():
    # DC feed: fill 84 / 512 = 0.16406, A = (1 + 0.3019) (1 - 1.1323 * 0.16406)
    # (20 / 22)^0.4526 = 1.3019 * 0.81423 * 0.95778 = 1.01529. f_c = 0.011 / (2 pi mu0 20 um)
    # = 69.658 MHz. R1 = 1.0125 A 0.5864 = 0.60281 ohm, L1 = R1 / (2 pi f_c 23.9282) = 57.560 pH,
    # R2 = 1.0125 A 1.8708 = 1.92315 ohm, L2 = R2 / (2 pi f_c 187.2706) = 23.463 pH
    (r1, l1), (r2, l2) = inductor.network(20.0, 2.0, 214.0, 2).sections
    assert (r1, r2) == (pytest.approx(0.60281, rel=1e-3), pytest.approx(1.92315, rel=1e-3))
    assert (l1, l2) == (pytest.approx(57.560e-12, rel=1e-3), pytest.approx(23.463e-12, rel=1e-3))


@pytest.mark.parametrize("rppd, temp", [(286.0, 85.0), (234.0, -40.0)])
def test_crowding_follows_the_corner_in_resistance_only(rppd, temp):
    nominal = inductor.network(20.0, 2.0, 214.0, 2)
    corner = inductor.network(20.0, 2.0, 214.0, 2, rsh_rppd=rppd, temp=temp)
    ratio = corner.r_dc / nominal.r_dc
    for (r_nominal, l_nominal), (r_corner, l_corner) in zip(nominal.sections, corner.sections):
        assert r_corner / r_nominal == pytest.approx(ratio)
        assert l_corner == pytest.approx(l_nominal)


def test_fill_outside_the_crowding_fit_is_refused():
    with pytest.raises(inductor.InductorError, match="outside the crowding fit"):
        inductor.crowding_amplitude(30.0, 2.0, 2.0, 4)


# ------------------------------------------------------------------------------
# L, R and Q against hand values
# ------------------------------------------------------------------------------

def test_wheeler_hand_value():
    # DC feed: d_out = 214 + 4 * 20 + 2 * 2 = 298, d_avg = 256 um, fill = 84 / 512 = 0.16406,
    # L = 2.25 mu0 4 * 256e-6 / (1 + 3.55 * 0.16406) = 2.8953e-9 / 1.58242 = 1.8297 nH
    assert inductor.wheeler("octagon", 2, 214.0, 298.0) == pytest.approx(1.8297e-9, rel=1e-3)


def test_wheeler_refuses_swapped_diameters():
    with pytest.raises(inductor.InductorError, match="inner < outer"):
        inductor.wheeler("octagon", 2, 207.1, 139.1)


def test_resistance_hand_value():
    # one turn of 2 um on a 15.48 um hole: centreline 16 tan(22.5) (7.74 + 1) = 57.92 um,
    # leads 2 * 15 - 2.1 = 27.9 um; 85.82 um / 2 um * 11 mohm = 0.4720 ohm. Fill 4 / 34.96,
    # A = (1 - 1.1323 * 0.11442) (2 / 4.1)^0.4526 = 0.62899; f_c = 696.58 MHz; the sections
    # add 0.00368 and 0.00020 ohm at 2.45 GHz, so R_ac = 0.4759 ohm
    network = inductor.network(2.0, 2.1, 15.48, 1)
    assert network.r_dc == pytest.approx(0.4720, rel=1e-3)
    assert network.r_ac == pytest.approx(0.4759, rel=1e-3)


def test_q_hand_value():
    # DC feed at tt. TopMetal2 1701.8 um: rings 16 tan(22.5) 256 = 1696.6, crossing
    # 22 sqrt(2) - 2 (11 + 15.971) = -22.83, leads 2 * 15 - 2 = 28. TopMetal1 60.59 um.
    # R_dc = 0.011 * 1701.8 / 20 + 0.018 * 60.59 / 20 + 2 * 1.1 / 100 = 1.0125 ohm.
    # At 2.45 GHz the sections (test_crowding_hand_value) add 0.41208 and 0.06552 ohm,
    # R_ac = 1.4901 ohm, and take 0.04015 nH off the current-sheet 1.72908 nH, so the
    # series branch holds 1.6889 nH and omega L / R_ac = 25.998 / 1.4901 = 17.45
    network = inductor.network(20.0, 2.0, 214.0, 2)
    assert network.r_dc == pytest.approx(1.0125, rel=2e-3)
    assert network.r_ac == pytest.approx(1.4901, rel=2e-3)
    assert network.inductance == pytest.approx(1.72908e-9, rel=1e-4)
    omega = 2 * math.pi * 2.45e9
    branch = network.series() if network.c_series == 0 else \
        1 / (1 / network.series() - 1j * omega * network.c_series)
    assert branch.imag / omega == pytest.approx(1.6889e-9, rel=1e-3)
    assert branch.imag / branch.real == pytest.approx(17.45, rel=5e-3)
    figures = network.figures()
    # the crossing capacitance across the branch adds under 1 %
    assert figures["series_r_ohm"] == pytest.approx(1.4901, rel=1e-2)
    assert 0.8 * 17.45 < figures["q"] < 17.45


def test_q_falls_from_ff_cold_to_ss_hot():
    q = {corner: inductor.network(20.0, 2.0, 214.0, 2, **values).figures()["q"]
         for corner, values in inductor.CORNERS.items()}
    assert q["ff_cold"] > q["tt"] > q["ss_hot"]


def test_oxide_follows_cap_cpara():
    low = inductor.network(16.0, 2.0, 139.1, 2, cap_cpara=0.9)
    high = inductor.network(16.0, 2.0, 139.1, 2, cap_cpara=1.1)
    assert high.c_oxide / low.c_oxide == pytest.approx(1.1 / 0.9)


@pytest.mark.parametrize("bad", [dict(cap_cpara=0.0), dict(cap_cpara=-1.0), dict(turns=0),
                                 dict(turns=1.5), dict(shape="hexagon")])
def test_garbled_network(bad):
    values = dict(width=16.0, space=2.0, inner=139.1, turns=2)
    values.update(bad)
    with pytest.raises(inductor.InductorError):
        inductor.network(**values)


# ------------------------------------------------------------------------------
# Subcircuit against the Python model, second simulation
# ------------------------------------------------------------------------------

DECK = """\
* inductor2 against the Python model
.lib {models}/cornerRES.lib {res}
.lib {models}/cornerCAP.lib {cap}
.include {library}
.temp {temp}
X1 a 0 0 inductor2 w={w}u s={s}u d={d}u nr_r={n}
V1 a 0 dc 0 ac 1
.control
ac lin 1 2.45G 2.45G
let zin = -1/i(V1)
let zr = real(zin)
let zi = imag(zin)
echo "zr = $&zr"
echo "zi = $&zi"
.endc
.end
"""


@pytest.mark.parametrize("res, cap, rppd, cpara", [
    ("res_typ", "cap_typ", 260.0, 1.0), ("res_wcs", "cap_wcs", 286.0, 1.1),
    ("res_bcs", "cap_bcs", 234.0, 0.9)])
@pytest.mark.parametrize("temp", [-40.0, 85.0])
def test_subcircuit_equals_python(tmp_path, res, cap, rppd, cpara, temp):
    library = tmp_path / "inductor2.spice"
    library.write_text(inductor.subcircuit())
    geometry = (10.0, 3.0, 100.0, 3)
    (tmp_path / "deck.sp").write_text(DECK.format(
        models=kit.pdk_root() / MODELS, res=res, cap=cap, library=library, temp=temp,
        w=geometry[0], s=geometry[1], d=geometry[2], n=geometry[3]))
    values = spice.echoed(spice.run("deck.sp", tmp_path, timeout=120), ("zr", "zi"))
    expected = inductor.network(*geometry, rsh_rppd=rppd, cap_cpara=cpara, temp=temp).port()
    assert values["zr"] == pytest.approx(expected.real, rel=1e-4)
    assert values["zi"] == pytest.approx(expected.imag, rel=1e-4)


def test_committed_model_is_the_generated_one(root):
    assert (root / "design/models/inductor2.spice").read_text() == inductor.subcircuit()


def test_subcircuit_carries_no_multiplier():
    heads = re.findall(r"^\.subckt .*$", inductor.subcircuit(), re.MULTILINE)
    assert heads == [".subckt inductor2 LA LB SUB w=2u s=2.1u d=15.48u nr_r=1 shunt_out=0 ldc=0"]


# ------------------------------------------------------------------------------
# Geometry for an inductance
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("target, width, turns", [(1.83e-9, 20.0, 2), (4e-9, 16.0, 3),
                                                  (0.5e-9, 10.0, 1)])
def test_inner_for_gives_the_inductance_as_drawn(tmp_path, target, width, turns):
    inner = inductor.inner_for(target, width, 2.0, turns)
    assert inductor.current_sheet(turns, inner, width, 2.0) == pytest.approx(target, rel=1e-3)
    layout = db.Layout()
    layout.dbu = 0.001
    spiral.draw(layout, spiral.SpiralSpec(width, 2.0, inner, turns), "top")
    layout.write(str(tmp_path / "top.gds"))
    drawn = greenhouse.inductance(greenhouse.segments(tmp_path / "top.gds", "top"))
    assert drawn == pytest.approx(target, rel=0.04)


def test_inner_for_on_the_grid():
    inner = inductor.inner_for(1.83e-9, 20.0, 2.0, 2)
    assert inner == round(inner, 2)


@pytest.mark.parametrize("target, turns, message", [(60e-9, 1, "needs more than"),
                                                    (0.01e-9, 3, "is below"),
                                                    (-1e-9, 2, "must be positive")])
def test_inner_for_out_of_reach(target, turns, message):
    with pytest.raises(inductor.InductorError, match=message):
        inductor.inner_for(target, 10.0, 2.0, turns)


def test_inner_for_refuses_a_track_over_its_current():
    with pytest.raises(inductor.InductorError, match="1.83 nH as w 2"):
        inductor.inner_for(1.83e-9, 2.0, 2.0, 2, current_ma=500.0)


def test_inner_for_refuses_a_spiral_the_generator_cannot_draw():
    # two turns of 25.5 um for 1.506 nH leave an 80 um flat for a 91 um crossing
    with pytest.raises(inductor.InductorError, match="do not fit"):
        inductor.inner_for(1.50578e-9, 25.5, 2.0, 2, current_ma=112.0)
