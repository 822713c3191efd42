# ==============================================================================
# test_lv_gate_bench.py   Regulated lv cascode gate of the generators
# ==============================================================================

import json
import math
import subprocess
import sys

import pytest

import gate_generators
import lv_gate_bench
from spokelay import stage

POINTS = [(corner, supply) for corner in list(stage.CORNERS) + list(stage.CROSSINGS)
          for supply in lv_gate_bench.SUPPLIES]
HAND_POINT = ("tt", 1.2)
HAND_TOLERANCE = 0.07


def launch(root, out, generators, workdir, corners, supplies, workers):
    return subprocess.Popen(
        [sys.executable, str(root / "benches/enable/lv_gate_bench.py"), str(out),
         "--generators", str(generators), "--workdir", str(workdir), "--corners", corners,
         "--supplies", supplies, "--workers", str(workers)],
        cwd=root, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)


@pytest.fixture(scope="module")
def runs(bench_runs):
    """Every corner, crossing and supply, and the long-divider fault at tt."""
    clean, clean_code, clean_log = bench_runs.result("lv_gate")
    fault, fault_code, fault_log = bench_runs.result("lv_gate_fault")
    assert clean is not None, clean_log
    assert fault is not None, fault_log
    assert "l=274.116e-6" in bench_runs.netlists["divider"].read_text()
    rows = {(row["corner"], row["vdd"]): row for row in clean}
    return rows, clean_code, fault[0], fault_code


@pytest.mark.parametrize("corner, supply", POINTS)
def test_lv_gate_inside_its_window(runs, corner, supply):
    row = runs[0][(corner, supply)]
    assert "error" not in row, row.get("error")
    assert stage.in_window(row["gm_v"], lv_gate_bench.LV_WINDOW), row["gm_v"]


@pytest.mark.parametrize("corner, supply", POINTS)
def test_drive_starts_after_the_lv_gate_is_in_window(runs, corner, supply):
    row = runs[0][(corner, supply)]
    assert row["drive_after_window"], (row["window_ns"], row["drive_ns"])


def test_clean_sweep_exits_zero(runs):
    assert runs[1] == 0


def test_level_against_the_hand_value(runs):
    """vref = R6 (V(a)/R4 + VT ln(A2/A1) / R3), and the level the divider's
    ratio on the run's own vref; the sizes are the part list's."""
    row = runs[0][HAND_POINT]
    sizes = {name: size for name, _, _, size in gate_generators.parts(1.0, 1.0)}
    r3, r4, r6, r7, r8, r9 = (sizes[name]["ohm"] for name in ("R3", "R4", "R6", "R7", "R8", "R9"))
    units = [size for name, size in sizes.items() if name.startswith("Q2")]
    area = sum(size["w"] * size["l"] for size in units) / (sizes["Q1"]["w"] * sizes["Q1"]["l"])
    thermal = 1.380649e-23 * (stage.corner_values(HAND_POINT[0])["temp"] + 273.15) \
        / 1.602176634e-19
    vref = r6 * (row["va_v"] / r4 + thermal * math.log(area) / r3)
    level = row["vref_v"] * (r7 + r8 + r9) / r9
    assert row["vref_v"] == pytest.approx(vref, rel=HAND_TOLERANCE)
    assert row["gm_v"] == pytest.approx(level, rel=HAND_TOLERANCE)


def test_long_divider_fails_the_window(runs):
    _, _, row, code = runs
    assert "error" not in row, row.get("error")
    assert row["gm_v"] > lv_gate_bench.LV_WINDOW[1]
    assert not row["gm_in"]
    assert code == 1


def test_missing_generators_fail(root, tmp_path):
    out = tmp_path / "rows.json"
    process = launch(root, out, tmp_path / "none.spice", tmp_path / "runs", "tt", "1.2", 1)
    log, _ = process.communicate()
    assert process.returncode == 1
    assert "is missing" in json.loads(out.read_text())[0]["error"], log


def test_missing_measure_fails():
    log = "gm_v = 1.33\nripple_v = 0.01\nvref_v = 0.41\nva_v = 0.74\nt_window = 6e-08\n"
    with pytest.raises(lv_gate_bench.BenchError):
        lv_gate_bench.figures(log + "idd_a = -2e-4\nt_ck_a = 1e-7\nt_ck_b = 2e-7\n")
    with pytest.raises(lv_gate_bench.BenchError):
        lv_gate_bench.figures(log + "t_drive = failed\nidd_a = -2e-4\nt_ck_a = 1e-7\n"
                              "t_ck_b = 2e-7\n")


def test_deck_reads_the_corner_and_its_hbt_library():
    text = lv_gate_bench.deck("ss_hot", 1.14, "gen.spice")
    assert ".lib cornerHBT.lib hbt_wcs" in text
    assert ".temp 85" in text
    assert "vdd  vdd 0 1.14" in text
