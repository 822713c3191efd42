# ==============================================================================
# test_off_bench.py   Disabled stage and burst end, with their faults
# ==============================================================================

import pytest

import enable_bench
import stage_runs

OFF_CORNERS = stage_runs.OFF_CORNERS


@pytest.fixture(scope="module")
def runs(bench_runs):
    found = {}
    for name in ("off", "leak", "burst", "early"):
        rows, _, log = bench_runs.result(name)
        assert rows is not None, log
        found[name] = rows
    assert "XRLEAK VDD GM" in bench_runs.netlists["leaking"].read_text()
    return found


def off_row(runs, corner, drive):
    (row,) = [row for row in runs["off"] if row["corner"] == corner and row["drive"] == drive]
    assert "error" not in row, row.get("error")
    return row


# ------------------------------------------------------------------------------
# Disabled stage
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("corner", OFF_CORNERS.split(","))
def test_disabled_current_without_drive(runs, corner):
    row = off_row(runs, corner, "absent")
    assert 0 <= row["idd_ua"] <= enable_bench.OFF_LIMIT_UA
    assert row["stress_ratio"] <= enable_bench.STRESS_LIMIT
    assert row["gm_v"] < 0.05 and row["gc_v"] < 0.05


@pytest.mark.parametrize("corner", [
    "tt", "ss_hot", "ff_cold",
    pytest.param("fast_hot_low", marks=pytest.mark.xfail(
        strict=True, reason="listed miss: with the switch driven at full amplitude while "
        "EN is low, a bound that the drawn preamplifier does not reach (it leaves 1.75 mV "
        "on the switch gate), the fast-hot crossing draws 38.4 uA from VDD against 10 uA"))])
def test_disabled_current_with_the_drive_forced(runs, corner):
    row = off_row(runs, corner, "forced")
    assert row["idd_ua"] <= enable_bench.OFF_LIMIT_UA
    assert row["stress_ratio"] <= enable_bench.STRESS_LIMIT


def test_leakage_path_fails_the_off_bench(runs):
    (row,) = runs["leak"]
    assert "error" not in row, row.get("error")
    assert row["idd_ua"] > enable_bench.OFF_LIMIT_UA


# ------------------------------------------------------------------------------
# Burst end
# ------------------------------------------------------------------------------

def test_burst_end_within_the_ratings(runs):
    (row,) = runs["burst"]
    assert "error" not in row, row.get("error")
    assert row["quiet"]
    assert row["stress_ratio"] <= enable_bench.STRESS_LIMIT


def test_lv_gate_released_after_the_drive(runs):
    (clean,) = runs["burst"]
    (early,) = runs["early"]
    assert "error" not in early, early.get("error")
    assert early["lv_release_ns"] < clean["lv_release_ns"]


@pytest.mark.xfail(strict=True, reason="listed miss: with the lv gate released 46 ns after "
                   "EN falls in place of 86 ns, ff_cold with the low MIM extreme reads 0.9456 "
                   "after EN falls, the same as with the release after the drive; the drive "
                   "decays with the 40 ns filter as fast as the lv gate falls, so the stress "
                   "row does not catch it")
def test_early_release_fails_the_burst_end_stress(runs):
    (row,) = runs["early"]
    assert row["stress_ratio"] > enable_bench.STRESS_LIMIT
