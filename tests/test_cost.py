# ==============================================================================
# test_cost.py   Cost-per-period runner
# ==============================================================================

import pytest

import cost_per_period as cost


def test_counts_of_a_small_netlist(root):
    counts = cost.count_elements(root / "tests/cases/cost_small_switch.spice")
    assert counts == {"devices": 2, "resistors": 1, "capacitors": 1}


def test_netlist_without_devices_fails(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text(".subckt classe_switch D G GC VSS\n.ends\n")
    with pytest.raises(cost.CostError, match="no device"):
        cost.count_elements(path)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(cost.CostError, match="missing"):
        cost.run(tmp_path / "none.spice", 1, tmp_path / "run")


def test_zero_periods_fail(root, tmp_path):
    with pytest.raises(cost.CostError, match="at least 1"):
        cost.run(root / "tests/cases/cost_small_switch.spice", 0, tmp_path / "run")


def test_small_switch_runs_and_switches(root, tmp_path):
    figures = cost.run(root / "tests/cases/cost_small_switch.spice", 2, tmp_path / "run")
    assert figures["periods"] == 2
    assert figures["seconds_per_period"] > 0
    assert 1.2 < figures["vd_peak"] < 10


def test_garbled_netlist_fails_in_ngspice(tmp_path):
    path = tmp_path / "bad.spice"
    path.write_text(".subckt classe_switch D G GC VSS\nX0 D G nosuchmodel w=1u\n.ends\n")
    with pytest.raises(cost.CostError):
        cost.run(path, 1, tmp_path / "run")
