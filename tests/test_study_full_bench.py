# ==============================================================================
# test_study_full_bench.py   Output-stage study on the full bench
# ==============================================================================

import math

import numpy as np
import pytest

import study
from spokelay import inductor, stage


@pytest.fixture(scope="module")
def point(root):
    return study.read_point(root / "benches/study/output_stage/points/point_c_full.toml")


# ------------------------------------------------------------------------------
# Parts of the bench against hand values
# ------------------------------------------------------------------------------

def test_preamplifier_by_hand():
    # 3.0 mW into the gate at 0.9 V drain amplitude: 2 * 3.0 / 0.9 = 6.667 mA of RF
    # current, 1.25 times that as bias, 8.333 mA from 1.2 V = 10.0 mW
    assert study.preamp_mw(3.0, 1.2) == pytest.approx(10.0)


def test_preamplifier_refuses_no_drive():
    with pytest.raises(stage.StageError, match="must be positive"):
        study.preamp_mw(0.0, 1.2)


def test_well_size_of_the_drawn_cascode():
    # classe_switch: 1500 um of hv array in a 58.7 x 41.9 um nBuLay (2459.5 um2)
    side = stage.well_size("sg13_hv_nmos", 1500.0)
    assert side * side == pytest.approx(58.7 * 41.9, rel=0.02)


def test_lv_well_is_smaller_per_um():
    assert stage.well_size("sg13_lv_nmos", 1500.0) < stage.well_size("sg13_hv_nmos", 1500.0)


@pytest.mark.parametrize("kind, ohm", [("drain", 0.1069), ("source", 0.1129), ("mid", 0.1696)])
def test_wiring_at_the_drawn_width(kind, ohm):
    assert stage.wiring(kind, 1500.0) == pytest.approx(ohm, rel=2e-3)


@pytest.mark.parametrize("width, scale", [(3000.0, 1.0), (1500.0, 1.0), (750.0, 2.0)])
def test_wiring_keeps_the_drawn_figure_when_wider(width, scale):
    assert stage.wiring("drain", width) == pytest.approx(0.1069 * scale)


def test_wiring_of_no_width_fails():
    with pytest.raises(stage.StageError, match="must be positive"):
        stage.wiring("mid", 0.0)


def test_spiral_for_the_feed_holds_its_inductance():
    shape = study.spiral_geometry(1.83e-9, 20.0, 112.0)
    assert shape["n"] == 2
    assert inductor.current_sheet(2, shape["d"], 20.0, 2.0) == pytest.approx(1.83e-9, rel=1e-3)


def test_spiral_over_its_current_is_refused():
    with pytest.raises(stage.StageError, match="1.83 nH as w 4"):
        study.spiral_geometry(1.83e-9, 4.0, 112.0)


@pytest.mark.parametrize("inductance, turns", [(0.79e-9, 1), (0.81e-9, 2), (2.99e-9, 2),
                                               (3.01e-9, 3)])
def test_turns_either_side_of_their_steps(inductance, turns):
    assert inductor.turns_for(inductance) == turns


def test_forward_bias_in_both_orders():
    waves = {"v(a)": np.array([0.0, 0.5, 1.0]), "v(b)": np.array([0.2, 0.2, 0.2])}
    window = np.ones(3, dtype=bool)
    assert study.forward_bias(waves, window, "v(a)", "v(b)") == pytest.approx(0.8)
    assert study.forward_bias(waves, window, "v(b)", "v(a)") == pytest.approx(0.2)
    assert study.forward_bias(waves, window, "0", "v(b)") == pytest.approx(-0.2)


def test_unknown_tie_is_refused(point):
    with pytest.raises(stage.StageError, match="hv_tie"):
        study.full_network(dict(point, hv_tie="vss"), "tt", "mim_low")


def test_unknown_corner_is_refused(point):
    with pytest.raises(stage.StageError, match="no corner or crossing"):
        study.full_network(point, "nokit_corner", "mim_low")


def test_deck_carries_every_loss(point):
    text = study.full_deck(point, "ss_hot", "mim_high", 40, 16)
    for part in ("inductor2", "isolbox", "cornerRES.lib res_wcs", "cornerCAP.lib cap_wcs",
                 "rvss", "rm1", "rm2", "rd "):
        assert part in text
    assert " m=" not in text


def test_crossing_supply_reaches_the_deck(point):
    assert "vdd   vdd 0 1.26" in study.full_deck(point, "fast_cold_high", "mim_low", 40, 16)


# ------------------------------------------------------------------------------
# Acceptance judged from rows
# ------------------------------------------------------------------------------

def row(**change):
    values = {"corner": "ss_hot", "mim": "mim_low", "pout_dbm": 14.0, "gain_db": 19.0,
              "stress_ratio": 0.9, "pae_est_pct": 28.0}
    values.update(change)
    return values


@pytest.mark.parametrize("kind, change, misses", [
    ("corner", {}, 0),
    ("corner", {"pae_est_pct": 26.99}, 1), ("corner", {"pae_est_pct": 27.01}, 0),
    ("corner", {"pout_dbm": 13.49, "gain_db": 18.49}, 2),
    ("corner", {"stress_ratio": 0.951}, 1), ("corner", {"stress_ratio": 0.949}, 0),
    ("corner", {"corner": "tt", "pae_est_pct": 20.0}, 0),
    ("crossing", {"stress_ratio": 0.99}, 0), ("crossing", {"stress_ratio": 1.001}, 1),
    ("overdrive", {"stress_ratio": 1.001}, 1), ("corner", {"error": "no waves"}, 1)])
def test_judge_just_within_and_past(kind, change, misses):
    assert len(study.judge([(kind, row(**change))])) == misses


def test_acceptance_runs_every_corner_crossing_and_overdrive(point, tmp_path):
    jobs = study.acceptance_jobs(point, tmp_path, 40)
    kinds = [kind for kind, _ in jobs]
    assert kinds.count("corner") == 6 and kinds.count("crossing") == 10
    assert kinds.count("overdrive") == 2
    overdriven = [job for kind, job in jobs if kind == "overdrive"][0][0]
    assert overdriven["drive_scale"] == pytest.approx(1.15)


# ------------------------------------------------------------------------------
# One short run: every figure read
# ------------------------------------------------------------------------------

def test_short_run_reads_every_figure(point, tmp_path):
    figures = study.run(point, "ss_hot", "mim_high", tmp_path / "run", 40)
    for key in ("pout_dbm", "pdc_mw", "pae_est_pct", "drain_eff_pct", "gain_db", "h2_dbc",
                "drive_mw", "preamp_mw", "spiral_mw", "vd_peak", "vmid_peak", "vmid2_peak",
                "gc_avg", "gm_avg", "stress_ratio", "forward_v", "switch_dc_ma",
                "switch_rms_ma", "gate_rms_ma"):
        assert key in figures and math.isfinite(figures[key]), key
    for key in ("pdc_mw", "drive_mw", "preamp_mw", "spiral_mw", "vd_peak", "stress_ratio",
                "switch_dc_ma", "gate_rms_ma"):
        assert figures[key] > 0, key
    assert len(figures["pairs"]) == 3 * 6
    assert figures["pae_est_pct"] < figures["drain_eff_pct"]


def test_short_run_without_its_model_fails(point, tmp_path, monkeypatch):
    monkeypatch.setattr(study, "MODELS", tmp_path / "none.spice")
    with pytest.raises(stage.StageError):
        study.run(point, "tt", "mim_low", tmp_path / "run", 20)


def test_fourth_search_holds_the_overdrive_run():
    assert study.SEARCH_RUNS["seven"][-1] == ("ff_cold", "mim_low", 1.15)
    assert len(study.SEARCH_RUNS["seven"]) == 7


# first population about a point
def test_population_about_the_start(point, root):
    fixed = study.read_point(root / "benches/study/output_stage/three_stack_full.toml")
    first = study.around(point, fixed, 12, 0.15, 4)
    again = study.around(point, fixed, 12, 0.15, 4)
    assert first.shape == (12, len(study.FULL_SPACE))
    assert (first == again).all()
    assert first[0] == pytest.approx(study.starting_vector(point, fixed))
    for column, (low, high) in zip(first.T, study.FULL_SPACE.values()):
        assert column.min() >= low and column.max() <= high
    assert len({tuple(row) for row in first}) == 12


def test_population_without_a_start_fails(root, tmp_path):
    fixed = study.read_point(root / "benches/study/output_stage/three_stack_full.toml")
    with pytest.raises(stage.StageError, match="needs a starting point"):
        study.search(fixed, tmp_path, 1, 4, 1, spread=0.1)


def test_other_seed_takes_the_start_values_it_lacks(point, root):
    fixed = study.read_point(root / "benches/study/output_stage/three_stack_full.toml")
    other = study.read_point(root / "benches/study/output_stage/points/three_stack_lv.toml")
    merged = study.completed(other, point, fixed)
    assert merged["w_sw"] == other["w_sw"] and merged["w_feed"] == point["w_feed"]
    assert merged["bench"] == "full" and merged["vdd"] == 1.2
    assert len(study.around(point, fixed, 3, 0.1, 1, [merged])) == 3


# power list
def test_power_list_adds_up_to_the_supply(point, tmp_path):
    table = study.power_list(point, "ss_hot", "mim_high", tmp_path / "power", 40)
    assert table["sum_mw"] == pytest.approx(table["supply_mw"], rel=0.02)
    for name in ("switch conduction", "lv cascode conduction", "hv cascode conduction",
                 "wiring", "DC feed at DC", "series spiral", "load, every harmonic"):
        assert table["rows"][name] > 0, name
    assert table["rows"]["load, every harmonic"] >= table["pout_mw"] * 0.99


def test_power_list_refuses_the_first_bench(tmp_path):
    with pytest.raises(stage.StageError, match="full bench"):
        study.power_list({"stack": "two"}, "tt", "mim_low", tmp_path, 40)
