# ==============================================================================
# test_precharge.py   Precharged starts and their comparison
# ==============================================================================

import json
import math

import numpy as np
import pytest

from spokelay import precharge

FREQUENCY = 2.45e9


def waves(periods=120, level=1.0):
    """A node with carrier ripple about its level, a supply and its current."""
    time = np.arange(periods * 100 + 1) / (100 * FREQUENCY)
    cycles = time * FREQUENCY
    node = level + 0.2 * np.sin(2 * np.pi * cycles)
    return {"time": time, "v(gc)": node, "v(vdd)": np.full_like(time, 1.2),
            "i(vdd)": np.zeros_like(time)}


def test_levels_skip_sources_and_currents():
    found = precharge.settled_levels(waves(level=2.8), FREQUENCY)
    assert set(found) == {"v(gc)"}
    assert found["v(gc)"] == pytest.approx(2.8, abs=1e-6)


def test_start_is_raised_by_the_fall():
    # a probe from 2.8 V that reads 2.75 V early starts the node at 2.85 V
    probe = waves(level=2.75)
    started = precharge.started({"v(gc)": 2.8}, probe, FREQUENCY)
    assert started["v(gc)"] == pytest.approx(2.85, abs=1e-6)
    started = precharge.started({"v(gc)": 2.8}, waves(level=2.85), FREQUENCY)
    assert started["v(gc)"] == pytest.approx(2.75, abs=1e-6)


def test_probe_without_a_node_fails():
    with pytest.raises(precharge.PrechargeError, match=r"lacks v\(gm\)"):
        precharge.started({"v(gc)": 2.8, "v(gm)": 1.3}, waves(), FREQUENCY)


def test_waves_without_nodes_fail():
    run = waves()
    del run["v(gc)"]
    del run["v(vdd)"]
    with pytest.raises(precharge.PrechargeError, match="no node voltage"):
        precharge.settled_levels(run, FREQUENCY)


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

KEY = precharge.key("enable", "tt", "mim_low", FREQUENCY)


def table(tmp_path, levels=None, misses=None, comparison=True):
    path = tmp_path / "precharge.json"
    content = {"levels": {KEY: levels if levels is not None else {"v(gc)": 2.86,
                                                                  "v(vdd)": 1.2}}}
    if comparison:
        content["misses"] = {KEY: misses or []}
    path.write_text(json.dumps(content))
    return path


def test_key_names_bench_corner_extreme_and_frequency():
    assert KEY == "enable tt mim_low 2450"
    assert precharge.key("drive", "ss_hot", "mim_high", 2402e6) == "drive ss_hot mim_high 2402"


def test_start_reads_the_levels_less_the_sources(tmp_path):
    assert precharge.start("enable", "tt", "mim_low", FREQUENCY, table(tmp_path)) == \
        {"v(gc)": 2.86}


@pytest.mark.parametrize("levels", [{"v(gc)": math.nan}, {"v(gc)": "2.86"}, {"v(gc)": True},
                                    {}, [2.86]])
def test_garbled_levels_fail(tmp_path, levels):
    with pytest.raises(precharge.PrechargeError):
        precharge.start("enable", "tt", "mim_low", FREQUENCY, table(tmp_path, levels))


def test_other_corner_fails(tmp_path):
    with pytest.raises(precharge.PrechargeError, match="no precharge levels for 'enable nokit"):
        precharge.start("enable", "nokit", "mim_low", FREQUENCY, table(tmp_path))


def test_short_form_that_departs_fails(tmp_path):
    path = table(tmp_path, misses=["pout_dbm +0.0600 dB past 0.05"])
    with pytest.raises(precharge.PrechargeError, match="departs from its full form"):
        precharge.start("enable", "tt", "mim_low", FREQUENCY, path)


def test_levels_without_a_comparison_fail(tmp_path):
    with pytest.raises(precharge.PrechargeError, match="no comparison"):
        precharge.start("enable", "tt", "mim_low", FREQUENCY, table(tmp_path, comparison=False))


@pytest.mark.parametrize("text", [None, "{", "[]", '{"levels": 3}'])
def test_missing_or_garbled_table_fails(tmp_path, text):
    path = tmp_path / "precharge.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(precharge.PrechargeError):
        precharge.start("enable", "tt", "mim_low", FREQUENCY, path)


def test_store_merges_and_keeps_other_keys(tmp_path):
    path = tmp_path / "precharge.json"
    precharge.store({"b": ({"v(gc)": 2.0}, {}, [])}, "first", path)
    precharge.store({"a": ({"v(gc)": 1.0}, {}, ["miss"])}, "second", path)
    content = json.loads(path.read_text())
    assert list(content["levels"]) == ["a", "b"]
    assert content["misses"] == {"a": ["miss"], "b": []}
    assert content["generated_by"] == ["first", "second"]


# ------------------------------------------------------------------------------
# Full and short forms
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, difference, missed", [
    ("pout_dbm", 0.049, False), ("pout_dbm", 0.051, True), ("pout_dbm", -0.051, True),
    ("gc_v", 0.0049, False), ("gc_v", -0.0051, True), ("gc_v", 0.0051, True),
    ("stress_ratio", 0.0029, False), ("stress_ratio", -0.0031, True),
])
def test_tolerance_just_inside_and_past(name, difference, missed):
    full = {"pout_dbm": 14.0, "gc_v": 2.86, "stress_ratio": 0.93}
    short = dict(full)
    short[name] += difference
    rows, misses = precharge.compare(full, short, ("pout_dbm",), ("gc_v",), ("stress_ratio",))
    assert rows[name][2] == pytest.approx(difference)
    assert bool(misses) is missed


def test_missing_figure_fails():
    with pytest.raises(precharge.PrechargeError, match="gc_v is missing"):
        precharge.compare({"gc_v": 1.0}, {}, volts=("gc_v",))


def test_not_a_number_is_a_miss():
    _, misses = precharge.compare({"gc_v": 1.0}, {"gc_v": math.nan}, volts=("gc_v",))
    assert misses
