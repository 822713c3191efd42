# ==============================================================================
# test_drive_bench.py   Drive chain into the output stage, reflection in CI
# ==============================================================================

import json
import math
import re
import subprocess
import sys

import numpy as np
import pytest

import drive_bench
import stage_runs
from spokelay import spectrum, stage

CI_CORNERS = tuple(stage_runs.DRIVE_CORNERS.split(","))
CI_MIM = "mim_low"
CI_POINTS = [(corner, frequency) for corner in CI_CORNERS for frequency in drive_bench.BAND_MHZ]

# listed misses: the interstage tank sits above the low band edge with the low MIM extreme
LOW_EDGE_MISS = {"tt": -9.2, "ss_hot": -9.0, "ff_cold": -9.5}
INTERSTAGE_POINTS = [
    pytest.param(corner, frequency, marks=pytest.mark.xfail(
        strict=True, reason=f"listed miss: the interstage reflection reads "
        f"{LOW_EDGE_MISS[corner]} dB at {corner}, 2402 MHz, low MIM extreme, against -10 dB"))
    if frequency == 2402.0 else (corner, frequency) for corner, frequency in CI_POINTS]


OFF_CORNERS = tuple(stage_runs.DRIVE_OFF_CORNERS.split(","))


def launch(root, out, workdir, corners, mims, netlists, workers=1):
    return subprocess.Popen(
        [sys.executable, str(root / "benches/drive/drive_bench.py"), str(out), "--corners",
         corners, "--mims", mims, "--netlists", str(netlists), "--workdir", str(workdir),
         "--workers", str(workers), "--reflection"],
        cwd=root, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)


@pytest.fixture(scope="module")
def runs(bench_runs):
    """The three band frequencies at the three corners, -5 dBm drive, from
    precharged starts, and the disabled stage with the drive at RFIN."""
    rows, code, log = bench_runs.result("drive")
    off_rows, off_code, off_log = bench_runs.result("drive_off")
    assert rows is not None, log
    assert off_rows is not None, off_log
    rows = {(row["corner"], row["frequency_mhz"]): row for row in rows}
    off = {row["corner"]: row for row in off_rows}
    return rows, code, log, off, off_code


# ------------------------------------------------------------------------------
# Reflection bench in CI
# ------------------------------------------------------------------------------

def test_reflection_runs_exit_zero(runs):
    assert runs[1] == 0, runs[2]


@pytest.mark.parametrize("corner, frequency", CI_POINTS)
def test_input_reflection_within_its_table(runs, corner, frequency):
    row = runs[0][(corner, frequency)]
    assert "error" not in row, row.get("error")
    assert row["input_db"] <= drive_bench.REFLECTION_LIMIT_DB


@pytest.mark.parametrize("corner, frequency", INTERSTAGE_POINTS)
def test_interstage_reflection_within_its_table(runs, corner, frequency):
    row = runs[0][(corner, frequency)]
    assert "error" not in row, row.get("error")
    assert row["interstage_db"] <= drive_bench.REFLECTION_LIMIT_DB


@pytest.mark.parametrize("corner, frequency", CI_POINTS)
def test_preamplifier_within_its_ratings(runs, corner, frequency):
    row = runs[0][(corner, frequency)]
    assert "error" not in row, row.get("error")
    assert row["preamp_stress"] <= drive_bench.PREAMP_STRESS_LIMIT
    assert row["stress_ratio"] <= drive_bench.OVERDRIVE_STRESS_LIMIT


@pytest.mark.parametrize("corner, frequency", CI_POINTS)
def test_largest_spur_within_its_limit(runs, corner, frequency):
    """The output's largest spur from 2.0 to 3.0 GHz, carrier excluded."""
    row = runs[0][(corner, frequency)]
    assert "error" not in row, row.get("error")
    assert row["spur_resolution_mhz"] < 10.0
    assert row["spur_dbc"] <= spectrum.SPUR_LIMIT_DBC
    assert f"spur {row['spur_dbc']:.1f} dBc" in runs[2]


def test_gate_amplitude_follows_the_band_centre(runs):
    """The gate amplitude at the band edges against the centre, at tt."""
    centre = runs[0][("tt", 2441.0)]["gate_v"]
    for edge in (2402.0, 2480.0):
        assert abs(20 * math.log10(runs[0][("tt", edge)]["gate_v"] / centre)) < 1.0


@pytest.mark.parametrize("corner", OFF_CORNERS)
def test_disabled_current_with_the_drive_at_rfin(runs, corner):
    row = runs[3][corner]
    assert "error" not in row, row.get("error")
    assert row["idd_ua"] <= stage.OFF_LIMIT_UA
    assert row["stress_ratio"] <= drive_bench.OVERDRIVE_STRESS_LIMIT
    assert runs[4] == 0


# ------------------------------------------------------------------------------
# Bench pieces
# ------------------------------------------------------------------------------

def test_open_voltage_of_the_available_power():
    # -5 dBm into 50 ohm is 0.1778 V across the load, twice that open
    assert drive_bench.open_voltage(-5.0) == pytest.approx(2 * math.sqrt(2 * 50 * 10 ** -0.5 * 1e-3))
    assert drive_bench.open_voltage(-5.0) == pytest.approx(0.35566, rel=1e-4)
    with pytest.raises(drive_bench.BenchError):
        drive_bench.open_voltage(-5.0, 0.0)


def test_delivered_power_by_hand():
    # 1 V and 2 mA peak, 60 degrees apart: 0.5 x 1 x 2e-3 x cos 60 = 0.5 mW
    current = 2e-3 * np.exp(1j * np.pi / 3)
    assert drive_bench.delivered_mw(1.0 + 0j, current) == pytest.approx(0.5)
    assert drive_bench.delivered_mw(current, 1.0 + 0j) == pytest.approx(0.5)
    assert drive_bench.delivered_mw(1.0 + 0j, -current) == pytest.approx(-0.5)


def test_load_line_from_the_sizing_table():
    assert drive_bench.load_line() == pytest.approx(1.0 / (2 * 2.9e-3), rel=1e-4)


def test_sizing_table_without_the_load_line_fails(tmp_path):
    path = tmp_path / "table.toml"
    path.write_text("[interstage]\ndrain_amplitude_v = 1.0\ndrive_mw = 2.9\n")
    with pytest.raises(drive_bench.BenchError):
        drive_bench.load_line(path)
    path.write_text("[interstage\ndrive_mw = \n")
    with pytest.raises(drive_bench.BenchError):
        drive_bench.load_line(path)


def row(**changes):
    base = {"corner": "tt", "drive_dbm": -5.0, "input_db": -15.0, "interstage_db": -15.0,
            "preamp_stress": 0.9, "stress_ratio": 0.9, "gate_v": 0.72, "spur_dbc": -60.0,
            "spur_mhz": 2600.0}
    return base | changes


def sample(**changes):
    return row(seed=4, gm_v=1.34, gc_v=2.85, startup_stress=0.95) | changes


@pytest.mark.parametrize("changes, missed", [
    ({"input_db": -9.99}, True), ({"input_db": -10.01}, False),
    ({"interstage_db": -9.99}, True), ({"interstage_db": -10.01}, False),
    ({"preamp_stress": 0.951}, True), ({"preamp_stress": 0.949}, False),
    ({"preamp_stress": 0.99, "drive_dbm": -4.0}, False),
    ({"preamp_stress": 1.001, "drive_dbm": -4.0}, True),
    ({"stress_ratio": 1.001}, True), ({"stress_ratio": 0.999}, False),
    ({"corner": "ss_hot", "gate_v": drive_bench.GATE_LEAST_V - 1e-3}, True),
    ({"corner": "ss_hot", "gate_v": drive_bench.GATE_LEAST_V + 1e-3}, False),
    ({"corner": "tt", "gate_v": drive_bench.GATE_LEAST_V - 1e-3}, False),
    ({"corner": "ff_cold", "drive_dbm": -4.0, "gate_v": drive_bench.GATE_MOST_V + 1e-3}, True),
    ({"corner": "ff_cold", "drive_dbm": -4.0, "gate_v": drive_bench.GATE_MOST_V - 1e-3}, False),
    ({"corner": "ff_cold", "drive_dbm": -5.0, "gate_v": drive_bench.GATE_MOST_V + 1e-3}, False),
])
def test_table_rows_just_inside_and_past(changes, missed):
    assert bool(drive_bench.misses(row(**changes))) is missed


@pytest.mark.parametrize("changes, missed", [
    ({"spur_dbc": -44.9}, True), ({"spur_dbc": -45.1}, False),
    ({"startup_stress": 1.001}, True), ({"startup_stress": 0.999}, False),
    ({"gm_v": 1.229}, True), ({"gm_v": 1.231}, False),
    ({"gm_v": 1.451}, True), ({"gm_v": 1.449}, False),
    ({"gc_v": 2.699}, True), ({"gc_v": 2.701}, False),
    ({"gc_v": 3.001}, True), ({"gc_v": 2.999}, False),
])
def test_mismatch_sample_just_inside_and_past(changes, missed):
    assert bool(drive_bench.misses(sample(**changes))) is missed


def test_levels_judged_only_on_mismatch_samples():
    assert not drive_bench.misses(row(gm_v=1.0, gc_v=1.0))


@pytest.mark.parametrize("text, seeds", [("1-3", [1, 2, 3]), ("7", [7]), ("5-5", [5])])
def test_seed_range(text, seeds):
    assert drive_bench.seed_range(text) == seeds


@pytest.mark.parametrize("text", ["3-1", "0-4", "a-b", "", "1-2-3", "-2"])
def test_garbled_seed_range_fails(text):
    with pytest.raises(drive_bench.BenchError):
        drive_bench.seed_range(text)


@pytest.mark.parametrize("low_first", [True, False])
def test_spread_picks_the_extremes_in_either_order(low_first):
    low = sample(seed=1, gm_v=1.30, gc_v=2.80, startup_stress=0.91)
    high = sample(seed=2, gm_v=1.40, gc_v=2.90, startup_stress=0.97)
    rows = [low, high] if low_first else [high, low]
    text = drive_bench.spread(rows)
    assert "lv gate 1.3000 to 1.4000 V" in text
    assert "hv gate 2.8000 to 2.9000 V" in text
    assert "start-up stress 0.970 at most" in text
    assert "0 outside" in text


def test_spread_names_failed_seeds_and_counts_misses():
    rows = [sample(seed=1, gm_v=1.46), {"corner": "tt", "seed": 2, "error": "no waves"},
            sample(seed=3)]
    text = drive_bench.spread(rows)
    assert "failed seeds [2]" in text
    assert "1 outside" in text
    assert "2 samples" in text


def test_spread_of_failed_samples_only():
    text = drive_bench.spread([{"corner": "ff_cold", "seed": 1, "error": "crash"}])
    assert text == "ff_cold: every sample failed"


def test_mismatch_sample_never_precharged(tmp_path):
    with pytest.raises(drive_bench.BenchError, match="cold"):
        drive_bench.run(stage.read_point(), "tt", "mim_low", stage.FREQUENCY,
                        drive_bench.DRIVE_DBM, tmp_path, initial={"v(gc)": 2.8}, seed=1)


def test_seeds_refuse_the_short_forms(root, tmp_path):
    code = drive_bench.main([str(tmp_path / "out.json"), "--seeds", "1-2", "--precharged"])
    assert code == 1
    assert not (tmp_path / "out.json").exists()


@pytest.mark.parametrize("idd_ua, missed", [(10.001, True), (9.999, False)])
def test_off_current_just_inside_and_past(idd_ua, missed):
    figures = {"off": True, "corner": "tt", "drive_dbm": -5.0, "idd_ua": idd_ua, "gate_v": 1e-3,
               "stress_ratio": 0.5, "stress_worst": "xsw.gs"}
    assert ("MISS" in drive_bench.line(figures)) is missed


@pytest.mark.parametrize("preamp, gate, departs", [
    (5.5, 0.70, False), (5.5 * 1.101, 0.70, True), (5.5 * 0.899, 0.70, True),
    (5.5 * 1.099, 0.70, False), (5.5, 0.70 + 0.051, True), (5.5, 0.70 - 0.051, True),
    (5.5, 0.70 + 0.049, False),
])
def test_departure_from_the_model_both_ways(preamp, gate, departs):
    figures = {"preamp_mw": preamp, "model_preamp_mw": 5.5, "gate_v": gate,
               "model_gate_v": 0.70}
    assert drive_bench.against_model(figures) is departs


def test_model_is_the_operating_point_model():
    point = stage.read_point()
    figures = drive_bench.model("ss_hot", "mim_low", point)
    assert figures["model_gate_v"] == pytest.approx(0.95 * 0.717563)
    assert figures["model_preamp_mw"] == pytest.approx(5.908)
    with pytest.raises(drive_bench.BenchError):
        drive_bench.model("slow_cold", "mim_low", point)


def test_gate_limits_of_the_acceptance():
    assert drive_bench.GATE_LEAST_V == pytest.approx(0.95 * 0.717563)
    assert drive_bench.GATE_MOST_V == pytest.approx(1.15 * 1.05 * 0.717563)


def test_precharged_runs_are_short():
    assert drive_bench.SHORT_PERIODS < drive_bench.FULL_PERIODS


def test_precharge_needs_the_nominal_drive(tmp_path):
    with pytest.raises(drive_bench.BenchError, match="dBm drive only"):
        drive_bench.run(stage.read_point(), "tt", "mim_low", stage.FREQUENCY, -4.0, tmp_path,
                        precharged=True)


def test_missing_netlists_fail(root, tmp_path):
    out = tmp_path / "rows.json"
    process = launch(root, out, tmp_path / "runs", "tt", "mim_low", tmp_path)
    log, _ = process.communicate()
    assert process.returncode == 1
    assert all("is missing" in row["error"] for row in json.loads(out.read_text())), log


def test_deck_holds_the_chain_and_no_stand_in(root):
    point = stage.read_point()
    text = drive_bench.deck(point, "tt", "mim_low", 2.45e9, -5.0, periods=10)
    assert "bdrv" not in text and "\nvg " not in text
    assert "xpre  vdp  ebias ga vb gm pd vgb 0 preamplifier" in text
    amplitude = float(re.search(r"^vsrc\s+rs\s+0\s+sin\(0 (\S+) ", text, re.MULTILINE)[1])
    assert amplitude == pytest.approx(0.35566, rel=1e-4)
