# ==============================================================================
# test_enable_bench.py   EN step of the output stage and its fault
# ==============================================================================

import re

import numpy as np
import pytest

import enable_bench
import stage_runs
from spokelay import envelope, settling, stage

CI_RUNS = [("tt", "mim_low"), ("ss_hot", "mim_high"), ("ff_cold", "mim_low"),
           ("ff_cold", "mim_high")]
FAULT_RUN = ("ss_hot", "mim_high")


@pytest.fixture(scope="module")
def runs(bench_runs):
    """The CI steps of the bench and the tenfold filter fault, judged against
    shared references."""
    rows, code, log = bench_runs.result("enable")
    assert rows is not None, log
    assert "w=81.595e-6" in bench_runs.netlists["tenfold"].read_text()
    clean = {(row["corner"], row["mim"]): row for row in rows if not row["faulted"]}
    (fault,) = [row for row in rows if row["faulted"]]
    return clean, fault, code, log


# ------------------------------------------------------------------------------
# Bench pieces
# ------------------------------------------------------------------------------

def test_deck_holds_kit_devices_only(root):
    point = stage.read_point()
    text = enable_bench.deck(point, "tt", "mim_low", 10 * enable_bench.PERIOD,
                             enable_bench.EDGE)
    assert len(re.findall(r"^x\S+ .* cap_cmim ", text, re.MULTILINE)) == 4
    assert len(re.findall(r"^x\S+ .* inductor2 ", text, re.MULTILINE)) == 2
    assert len(re.findall(r"^x\S+ .* isolbox ", text, re.MULTILINE)) == 2
    # strap capacitance is wiring, the rest of the capacitors are MIMs
    assert sorted(re.findall(r"^(c\S+) ", text, re.MULTILINE)) == ["cstd", "cstm", "cstm2"]
    assert "xgen  vdd en g gc gm ebias 0 gate_generators" in text


def test_supply_replaces_the_corner_vdd(root):
    point = stage.read_point()
    text = enable_bench.deck(point, "tt", "mim_low", 10 * enable_bench.PERIOD, 0.0,
                             supply=1.14)
    assert "vdd   vdd 0 1.14" in text


def test_amplitude_of_a_known_sine():
    period = enable_bench.PERIOD
    time = np.sort(np.concatenate([np.linspace(0, 20 * period, 6001),
                                   np.linspace(0.3 * period, 19 * period, 777)]))
    time = np.unique(time)
    waves = {"time": time, "v(out)": 0.2 + 1.7 * np.sin(2 * np.pi * time / period + 0.4)}
    assert settling.amplitude(waves, "v(out)", 4 * period, 8, stage.FREQUENCY) == \
        pytest.approx(1.7, rel=1e-3)


@pytest.mark.parametrize("level, window, inside", [
    (2.699, stage.HV_WINDOW, False), (2.701, stage.HV_WINDOW, True),
    (2.999, stage.HV_WINDOW, True), (3.001, stage.HV_WINDOW, False),
    (1.229, stage.LV_WINDOW, False), (1.231, stage.LV_WINDOW, True),
    (1.449, stage.LV_WINDOW, True), (1.451, stage.LV_WINDOW, False)])
def test_gate_level_just_inside_and_past_its_window(level, window, inside):
    assert stage.in_window(level, window) is inside


@pytest.mark.parametrize("kind", ["reference", "step", "burst"])
def test_missing_generators_fail(tmp_path, kind):
    point = stage.read_point()
    row = enable_bench._job((kind, point, "tt", "mim_low", tmp_path / "run",
                             tmp_path / "none.spice",
                             {"precharged": False, "window_ns": enable_bench.WINDOW_NS}))
    assert "error" in row


def test_unknown_job_kind_fails(tmp_path):
    row = enable_bench._job(("sweep", stage.read_point(), "tt", "mim_low", tmp_path,
                             stage.GENERATORS, {}))
    assert "no job kind" in row["error"]


def test_cases_pair_each_corner_with_its_extremes():
    assert enable_bench.cases("tt,ss_hot", "mim_low,mim_high") == [
        ("tt", "mim_low"), ("tt", "mim_high"), ("ss_hot", "mim_low"), ("ss_hot", "mim_high")]
    assert enable_bench.cases("tt:mim_high,ff_cold", "mim_low") == [
        ("tt", "mim_high"), ("ff_cold", "mim_low")]


def test_ci_cases_are_the_listed_ones():
    assert enable_bench.cases(stage_runs.ENABLE_CASES, "") == CI_RUNS


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def test_enable_runs_exit_zero(runs):
    assert runs[2] == 0, runs[3]


@pytest.mark.parametrize("corner, mim", CI_RUNS)
def test_enable_runs_and_prints_its_figures(runs, corner, mim):
    row = runs[0][(corner, mim)]
    assert "error" not in row, row.get("error")
    assert row["settle_ns"] > 0 and row["window_ns"] >= enable_bench.WINDOW_NS - 1
    assert 0 < row["stress_ratio"] < 2
    assert row["reference"]["precharged"]
    assert row["reference"]["periods"] == enable_bench.SHORT_PERIODS


@pytest.mark.parametrize("corner, mim", CI_RUNS)
def test_enable_settles_within_the_row(runs, corner, mim):
    row = runs[0][(corner, mim)]
    assert row["entered"]
    assert row["settle_ns"] <= enable_bench.SETTLE_LIMIT_NS


@pytest.mark.parametrize("corner, mim", CI_RUNS)
def test_startup_stress_within_the_ratings(runs, corner, mim):
    assert runs[0][(corner, mim)]["stress_ratio"] <= enable_bench.STRESS_LIMIT


@pytest.mark.parametrize("corner, mim", CI_RUNS)
def test_lv_gate_inside_its_window_with_the_stage(runs, corner, mim):
    level = runs[0][(corner, mim)]["reference"]["gm_v"]
    assert stage.in_window(level, stage.LV_WINDOW), level


def test_tenfold_filter_fails_the_settle_row(runs):
    clean, fault = runs[0][FAULT_RUN], runs[1]
    assert "error" not in fault, fault.get("error")
    assert clean["settle_ns"] <= enable_bench.SETTLE_LIMIT_NS
    assert fault["entered"]
    assert fault["settle_ns"] > enable_bench.SETTLE_LIMIT_NS


def test_judged_step_against_its_reference():
    step = {"ends": [10e-9, 20e-9, 30e-9], "amplitudes": [0.5, 1.4, 1.5],
            "stress_ratio": 0.9, "stress_worst": "xcas.gs"}
    # the period ending 10 ns after t = 0 is the last outside 1 dB, 5 ns after EN
    row = enable_bench.judged(step, {"amplitude_v": 1.5}, "tt", "mim_low")
    assert row["entered"] and row["settle_ns"] == pytest.approx(5.0)
    with pytest.raises(envelope.EnvelopeError):
        enable_bench.judged(step, {"amplitude_v": 0.0}, "tt", "mim_low")


@pytest.mark.parametrize("at", ["ss_hot", "ss_hot,mim_high,extra"])
def test_garbled_fault_place_is_refused(root, tmp_path, at):
    with pytest.raises(SystemExit):
        enable_bench.main([str(tmp_path / "rows.json"), "--faulted", "none.spice",
                           "--faulted-at", at])
