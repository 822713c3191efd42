# ==============================================================================
# test_kit.py   Current limits and kit lookups
# ==============================================================================

import pytest

from spokelay import kit


# narrow and wide lines
def test_metal1_narrow_limit_up_to_036():
    assert kit.line_limit_ma("Metal1", 0.16) == pytest.approx(0.36)
    assert kit.line_limit_ma("Metal1", 0.36) == pytest.approx(0.36)


def test_metal1_just_past_narrow_range():
    assert kit.line_limit_ma("Metal1", 0.365) == pytest.approx(0.365)


def test_metal2_wide_line():
    assert kit.line_limit_ma("Metal2", 0.30) == pytest.approx(0.60)
    assert kit.line_limit_ma("Metal2", 1.00) == pytest.approx(2.0)


def test_topmetal1_per_um():
    assert kit.line_limit_ma("TopMetal1", 2.0) == pytest.approx(30.0)


def test_line_under_minimum_width_fails():
    with pytest.raises(kit.KitError, match="minimum width"):
        kit.line_limit_ma("Metal2", 0.195)


def test_unknown_layer_fails():
    with pytest.raises(kit.KitError, match="no current rule"):
        kit.line_limit_ma("Metal9", 1.0)


# sizing from a current
@pytest.mark.parametrize("metal, current", [
    ("Metal2", 0.6), ("Metal2", 0.61), ("Metal3", 3.0), ("TopMetal1", 40.0)])
def test_width_for_current_carries_it(metal, current):
    width = kit.width_for_current(metal, current)
    assert kit.line_limit_ma(metal, width) >= current
    if width > kit.METAL_RULES[metal]["width"]:
        assert kit.line_limit_ma(metal, width - 0.005) < current


def test_cut_counts_just_past_a_limit():
    assert kit.cuts_for_current("Via1", 0.40) == 1
    assert kit.cuts_for_current("Via1", 0.41) == 2
    assert kit.cuts_for_current("TopVia1", 2.8) == 2


# kit location
def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT"):
        kit.pdk_root()


def test_snap_up_stays_on_grid():
    assert kit.snap_up(0.2001) == pytest.approx(0.205)
    assert kit.snap_up(0.2) == pytest.approx(0.2)


def test_tool_env_gives_a_home_only_where_none_is_set(monkeypatch, tmp_path):
    monkeypatch.delenv("HOME", raising=False)
    assert kit.tool_env(tmp_path, KLAYOUT_PATH="x")["HOME"] == str(tmp_path)
    monkeypatch.setenv("HOME", "/elsewhere")
    env = kit.tool_env(tmp_path, KLAYOUT_PATH="x")
    assert env["HOME"] == "/elsewhere" and env["KLAYOUT_PATH"] == "x"
