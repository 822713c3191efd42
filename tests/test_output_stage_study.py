# ==============================================================================
# test_output_stage_study.py   Output-stage study runner
# ==============================================================================

import json
import math

import pytest

import study
import report_tables as tables
from spokelay import stage

POINT = {
    "vdd": 1.2, "stack": "two", "bias": "lifted", "r_gc": 2000.0, "vg_bias": 0.75,
    "vg_amp": 0.75, "w_sw": 1500.0, "w_cas": 1500.0, "l_feed": 6e-9, "c_shunt": 0.3e-12,
    "l0": 2e-9, "c0": 10e-12, "c_out": 1e-12, "c_mid": 0.1e-12, "v_gc": 1.8, "c_b": 10e-12,
}


# provisional spiral model
def test_wheeler_square_spiral_by_hand():
    # 2 turns, 10 um track, 2 um space, 100 um inner: outer 144 um, average
    # 122 um, fill 0.18; 2.34 mu0 n^2 d_avg / (1 + 2.75 fill) = 0.964 nH
    inductance, length = study.wheeler(2, 100e-6, 10e-6)
    assert inductance == pytest.approx(0.964e-9, rel=0.01)
    assert length == pytest.approx(4 * 2 * 122e-6)


def test_spiral_resistance_follows_corner_and_temperature():
    tt = study.spiral_resistance(4e-9, "tt")
    hot = study.spiral_resistance(4e-9, "ss_hot")
    cold = study.spiral_resistance(4e-9, "ff_cold")
    assert cold < tt < hot
    # 14.5 / 11 sheet, 3800 ppm/K over 58 K, skin depth with the square root
    assert hot / tt == pytest.approx((14.5 / 11) * (1 + 3800e-6 * 58), rel=0.25)


def test_spiral_quality_factor_at_tt():
    # a 4 nH spiral of 10 um track has Q near 12 at 2.45 GHz in this model
    q = 2 * math.pi * study.FREQUENCY * 4e-9 / study.spiral_resistance(4e-9, "tt")
    assert 8 < q < 18


def test_zero_inductance_fails():
    with pytest.raises(stage.StageError, match="positive"):
        study.spiral_resistance(0.0, "tt")


# deck and fault
def test_deck_scales_every_mim_at_its_extreme():
    low = study.network(POINT, "tt", "mim_low")
    high = study.network(POINT, "tt", "mim_high")
    for key in ("c_shunt", "c0", "c_out", "c_mid", "c_b"):
        assert high[key] / low[key] == pytest.approx(1.1 / 0.9)


def test_deck_holds_both_devices_without_multiplier():
    text = study.deck(POINT, "ss_hot", "mim_low", 40, 16)
    assert text.splitlines()[0].startswith("* classe_pa output stage study")
    assert "sg13_lv_nmos w=1500.0u l=0.13u ng=300" in text
    assert "sg13_hv_nmos w=1500.0u l=0.45u ng=300" in text
    assert ".temp 85" in text and "mos_ss" in text
    assert " m=" not in text


def test_halved_shunt_only_touches_the_shunt():
    changed = study.halved(POINT)
    assert changed["c_shunt"] == pytest.approx(POINT["c_shunt"] / 2)
    assert {k: v for k, v in changed.items() if k != "c_shunt"} == \
        {k: v for k, v in POINT.items() if k != "c_shunt"}


# point files
def test_missing_and_garbled_point_files_fail(tmp_path):
    with pytest.raises(stage.StageError, match="missing"):
        study.read_point(tmp_path / "none.toml")
    bad = tmp_path / "bad.toml"
    bad.write_text("[point\n")
    with pytest.raises(stage.StageError, match="point"):
        study.read_point(bad)


def test_point_file_round_trip(tmp_path):
    path = tmp_path / "point.toml"
    stage.write_point(path, POINT, 1.5, "test")
    read = study.read_point(path)
    assert read["stack"] == "two" and read["w_sw"] == pytest.approx(1500.0)


# one short run
def test_short_run_gives_every_figure(tmp_path):
    figures = study.run(POINT, "tt", "mim_low", tmp_path / "run", 40)
    for key in ("pout_dbm", "pae_est_pct", "stress_ratio", "vd_peak", "switch_rms_ma"):
        assert math.isfinite(figures[key]), key
    assert figures["switch_rms_ma"] >= figures["switch_dc_ma"] > 0
    assert set(figures["pairs"]) == {f"{d}.{p}" for d in ("xsw", "xcas")
                                      for p in ("gs", "gd", "gb", "ds", "db", "sb")}


# datasheet tables
def runs_file(tmp_path, ratios, error=None):
    rows = []
    for mim, ratio in zip(("mim_low", "mim_high"), ratios):
        row = {"corner": "tt", "mim": mim, "pout_dbm": 14.0, "drain_eff_pct": 30.0,
               "pae_est_pct": 26.0, "gain_db": 19.0, "vd_peak": 2.8, "vmid_peak": 1.3,
               "gc_avg": 1.8, "stress_ratio": ratio, "stress_worst": "xcas.db",
               "pairs": {f"{d}.{p}": 0.5 for d in ("xsw", "xcas")
                         for p in ("gs", "gd", "gb", "ds", "db", "sb")}}
        row["pairs"]["xcas.db"] = ratio
        rows.append(row)
    if error:
        rows[0] = {"corner": "tt", "mim": "mim_low", "error": error}
    path = tmp_path / "runs.json"
    path.write_text(json.dumps({"nominal": rows, "halved": rows}))
    return path


@pytest.mark.parametrize("ratios", [(0.9, 1.02), (1.02, 0.9)])
def test_margin_is_the_worst_mim_extreme_in_both_orders(tmp_path, ratios):
    text = tables.margin_table(tables.read_runs(runs_file(tmp_path, ratios)))
    assert "-0.02" in text and "+0.10" not in text


def test_runs_with_an_error_fail(tmp_path):
    with pytest.raises(tables.TableError, match="no convergence"):
        tables.read_runs(runs_file(tmp_path, (0.9, 0.9), error="no convergence"))


def test_missing_and_garbled_runs_fail(tmp_path):
    with pytest.raises(tables.TableError, match="missing"):
        tables.read_runs(tmp_path / "none.json")
    bad = tmp_path / "bad.json"
    bad.write_text("{")
    with pytest.raises(tables.TableError, match="not valid JSON"):
        tables.read_runs(bad)
    bad.write_text('{"nominal": []}')
    with pytest.raises(tables.TableError, match="no 'nominal' runs"):
        tables.read_runs(bad)


# search values
def test_search_point_rounds_widths_and_fills_the_drive():
    vector = [(low + high) / 2 for low, high in study.SPACE.values()]
    point = study.search_point(vector, {"stack": "two"})
    assert point["w_sw"] == 1800 and point["w_cas"] == 1800
    assert point["vg_bias"] + point["vg_amp"] == pytest.approx(1.5)


def test_starting_vector_clips_and_refuses_a_missing_value():
    start = dict(POINT, v_gc=9.0)
    vector = study.starting_vector(start, {"stack": "two"})
    assert vector[list(study.SPACE).index("v_gc")] == pytest.approx(2.5)
    del start["c_mid"]
    with pytest.raises(stage.StageError, match="no c_mid"):
        study.starting_vector(start, {"stack": "two"})


@pytest.mark.parametrize("middle, length", [("sg13_lv_nmos", "0.13u"), ("sg13_hv_nmos", "0.45u")])
def test_three_device_deck_holds_the_middle_cascode(middle, length):
    point = dict(POINT, stack="three", middle=middle, w_mid=1000.0, v_gm=1.4, c_bm=10e-12)
    text = study.deck(point, "tt", "mim_high", 40, 16)
    assert f"xmc   mid2 gm mid mid {middle} w=1000.0u l={length} ng=200" in text
    assert "xcas  dcas gc mid2 mid2" in text and "v(gm)=1.4" in text


# network ceiling
def test_ideal_switch_replaces_both_devices(tmp_path):
    figures = study.ideal_run(POINT, "tt", "mim_low", tmp_path / "ideal", 40)
    text = (tmp_path / "ideal/stage.sp").read_text()
    assert "sg13_lv_nmos" not in text and "sg13_hv_nmos" not in text
    assert "sw1   mid 0 g 0 ideal" in text
    assert 0 < figures["drain_eff_pct"] < 100 and figures["pdc_mw"] > 0


def test_ideal_switch_refuses_a_three_device_stack(tmp_path):
    point = dict(POINT, stack="three", w_mid=1000.0, v_gm=1.4, c_bm=10e-12)
    with pytest.raises(stage.StageError, match="two-device stack only"):
        study.ideal_run(point, "tt", "mim_low", tmp_path / "ideal", 40)
