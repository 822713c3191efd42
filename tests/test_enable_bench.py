# ==============================================================================
# test_enable_bench.py   EN step of the output stage and its fault
# ==============================================================================

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import enable_bench
import study
from spokelay import kit

CI_RUNS = [("tt", "mim_low"), ("ss_hot", "mim_high"), ("ff_cold", "mim_low"),
           ("ff_cold", "mim_high")]
FAULT_RUN = ("ss_hot", "mim_high")
FAULT_WINDOW_NS = 1500.0      # long enough to settle under the fault


def netlist(schematic, out_dir):
    """xschem netlist of a copy of the generators' schematic."""
    home = out_dir / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    rcfile = kit.pdk_root() / "libs.tech/xschem/xschemrc"
    subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rcfile), "--tcl",
                    "set top_is_subckt 1; set undo_type memory", "-o", str(out_dir), "-N",
                    "gate_generators.spice", str(schematic)],
                   env=dict(os.environ, HOME=str(home)), check=True, capture_output=True)
    path = out_dir / "gate_generators.spice"
    assert path.is_file()
    return path


def patched(root, work, name, patch):
    """Netlist of a copy of the generators' schematic with a planted patch."""
    copy = work / name
    (copy / "design/classe_pa").mkdir(parents=True)
    shutil.copy(root / "design/classe_pa/gate_generators.sch", copy / "design/classe_pa")
    subprocess.run(["patch", "-p1", "-i", str(root / "tests/faults" / patch)], cwd=copy,
                   check=True, capture_output=True)
    return netlist(copy / "design/classe_pa/gate_generators.sch", copy)


def launch(root, out, corners, mims, generators, workdir, window_ns=enable_bench.WINDOW_NS,
           mode="step", reference=None):
    """The bench's own command, one process with its own pool."""
    extra = ["--reference-generators", str(reference)] if reference else []
    return subprocess.Popen(
        [sys.executable, str(root / "benches/enable/enable_bench.py"), str(out), "--mode", mode,
         "--corners", corners, "--mims", mims, "--generators", str(generators),
         "--workdir", str(workdir), "--window-ns", str(window_ns), "--workers", "2", *extra],
        cwd=root, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)


@pytest.fixture(scope="module")
def runs(root, tmp_path_factory):
    """The CI runs of the bench and the tenfold filter fault, side by side."""
    work = tmp_path_factory.mktemp("enable")
    built = netlist(root / "design/classe_pa/gate_generators.sch", work / "clean")

    faulted = patched(root, work, "faulted", "enable_cap_tenfold.patch")
    assert "w=81.595e-6" in faulted.read_text()

    # the fault keeps the design's steady state, so its reference is the clean one
    groups = [("tt", "mim_low", built, enable_bench.WINDOW_NS, None),
              ("ss_hot", "mim_high", built, enable_bench.WINDOW_NS, None),
              ("ff_cold", "mim_low,mim_high", built, enable_bench.WINDOW_NS, None),
              (*FAULT_RUN, faulted, FAULT_WINDOW_NS, built)]
    processes = []
    for index, (corners, mims, generators, window_ns, reference) in enumerate(groups):
        out = work / f"group{index}.json"
        processes.append((out, launch(root, out, corners, mims, generators,
                                      work / f"group{index}", window_ns, reference=reference)))
    rows = []
    for out, process in processes:
        log, _ = process.communicate()
        assert out.is_file(), log
        rows.append(json.loads(out.read_text()))
    clean = {(row["corner"], row["mim"]): row for group in rows[:-1] for row in group}
    return clean, rows[-1][0]


# ------------------------------------------------------------------------------
# Bench pieces
# ------------------------------------------------------------------------------

def test_deck_holds_kit_devices_only(root):
    point = study.read_point(str(enable_bench.POINT))
    text = enable_bench.deck(point, "tt", "mim_low", 10 * enable_bench.PERIOD,
                             enable_bench.EDGE)
    assert len(re.findall(r"^x\S+ .* cap_cmim ", text, re.MULTILINE)) == 4
    assert len(re.findall(r"^x\S+ .* inductor2 ", text, re.MULTILINE)) == 2
    assert len(re.findall(r"^x\S+ .* isolbox ", text, re.MULTILINE)) == 2
    # strap capacitance is wiring, the rest of the capacitors are MIMs
    assert sorted(re.findall(r"^(c\S+) ", text, re.MULTILINE)) == ["cstd", "cstm", "cstm2"]
    assert "xgen  vdd en g gc gm ebias 0 gate_generators" in text


def test_supply_replaces_the_corner_vdd(root):
    point = study.read_point(str(enable_bench.POINT))
    text = enable_bench.deck(point, "tt", "mim_low", 10 * enable_bench.PERIOD, 0.0,
                             supply=1.14)
    assert "vdd   vdd 0 1.14" in text


def test_amplitude_of_a_known_sine():
    period = enable_bench.PERIOD
    time = np.sort(np.concatenate([np.linspace(0, 20 * period, 6001),
                                   np.linspace(0.3 * period, 19 * period, 777)]))
    time = np.unique(time)
    waves = {"time": time, "v(out)": 0.2 + 1.7 * np.sin(2 * np.pi * time / period + 0.4)}
    assert enable_bench.amplitude(waves, 4 * period, 8) == pytest.approx(1.7, rel=1e-3)


@pytest.mark.parametrize("level, window, inside", [
    (2.699, enable_bench.HV_WINDOW, False), (2.701, enable_bench.HV_WINDOW, True),
    (2.999, enable_bench.HV_WINDOW, True), (3.001, enable_bench.HV_WINDOW, False),
    (1.229, enable_bench.LV_WINDOW, False), (1.231, enable_bench.LV_WINDOW, True),
    (1.449, enable_bench.LV_WINDOW, True), (1.451, enable_bench.LV_WINDOW, False)])
def test_gate_level_just_inside_and_past_its_window(level, window, inside):
    assert enable_bench.in_window(level, window) is inside


def test_missing_generators_fail(tmp_path):
    point = study.read_point(str(enable_bench.POINT))
    row = enable_bench._job((point, "tt", "mim_low", tmp_path / "run",
                             tmp_path / "none.spice", enable_bench.WINDOW_NS, None))
    assert "error" in row


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("corner, mim", CI_RUNS)
def test_enable_runs_and_prints_its_figures(runs, corner, mim):
    row = runs[0][(corner, mim)]
    assert "error" not in row, row.get("error")
    assert row["settle_ns"] > 0 and row["window_ns"] >= enable_bench.WINDOW_NS - 1
    assert 0 < row["stress_ratio"] < 2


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
    assert enable_bench.in_window(level, enable_bench.LV_WINDOW), level


def test_tenfold_filter_fails_the_settle_row(runs):
    clean, fault = runs[0][FAULT_RUN], runs[1]
    assert "error" not in fault, fault.get("error")
    assert clean["settle_ns"] <= enable_bench.SETTLE_LIMIT_NS
    assert fault["entered"]
    assert fault["settle_ns"] > enable_bench.SETTLE_LIMIT_NS
