# ==============================================================================
# test_wiring_resistance.py   Lumped wiring resistance of the switch cell nets
# ==============================================================================

import json
from pathlib import Path

import pytest

import classe_switch
import wiring_resistance as wiring
from spokelay import extract, kit, resistance
from spokelay.resistance import GateError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
BUILT = ROOT / "build/extracted_own/classe_switch.spice"
BUILT_STRAPS = ROOT / "build/gds/classe_switch.straps.json"


def ladder_ohm(segment, count=4):
    return segment * sum((k / count) ** 2 for k in range(1, count + 1))


def solve(name, figure):
    load, _, _ = wiring.net_load(resistance.read_netlist(CASES / name), figure)
    return resistance.matrix_ohm(load)


def straps():
    return json.loads((CASES / "wiring_straps.json").read_text())["straps"]


def line_ohm(layers, length, width):
    return 1.0 / sum(width / (kit.SHEET_OHM[layer] * length) for layer in layers)


def printed(capsys):
    lines = capsys.readouterr().out.splitlines()
    return {key.strip(): value.strip() for key, value in (line.split("=") for line in lines)}


# ------------------------------------------------------------------------------
# Small ladders
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, drain, source", [
    ("wiring_ladder.spice", 0.5, 2.0),
    ("wiring_ladder_swapped.spice", 2.0, 0.5),
])
def test_ladders_in_both_orders(name, drain, source):
    assert solve(name, "drain") == pytest.approx(ladder_ohm(drain))
    assert solve(name, "source") == pytest.approx(ladder_ohm(source))


@pytest.mark.parametrize("name", ["wiring_ladder.spice", "wiring_ladder_swapped.spice"])
def test_mid_is_two_ladders_in_series(name):
    assert solve(name, "mid") == pytest.approx(ladder_ohm(0.5) + ladder_ohm(2.0))


def test_terminals_taken_in_either_column():
    netlist = resistance.read_netlist(CASES / "wiring_ladder.spice")
    assert wiring.terminals(netlist, "mid", wiring.SWITCH) == [f"mid.a{k}" for k in range(1, 5)]
    assert wiring.terminals(netlist, "D", wiring.CASCODE) == [f"D.n{k}" for k in range(1, 5)]


def test_report_lines(capsys):
    assert wiring.main([str(CASES / "wiring_ladder.spice")]) == 0
    lines = printed(capsys)
    assert lines["switch_width_um"] == "20"
    assert float(lines["drain_wiring_ohm"]) == pytest.approx(ladder_ohm(0.5), rel=1e-3)
    assert float(lines["drain_wiring_ohm_um"]) == pytest.approx(20 * ladder_ohm(0.5), rel=1e-3)
    assert float(lines["mid_wiring_ohm_um"]) == pytest.approx(20 * ladder_ohm(2.5), rel=1e-3)
    assert float(lines["switch_gate_wiring_ohm"]) == pytest.approx(ladder_ohm(1.0), rel=1e-3)
    assert lines["mid_switch_terminals"] == lines["mid_cascode_terminals"] == "4"


@pytest.mark.parametrize("switch_um, cascode_um", [(20.0, 40.0), (40.0, 20.0)])
def test_mid_width_is_the_harmonic_mean(switch_um, cascode_um):
    widths = {"switch": switch_um, "cascode": cascode_um}
    assert wiring.effective_um("mid", widths) == pytest.approx(80.0 / 3)
    assert wiring.effective_um("drain", widths) == cascode_um
    assert wiring.effective_um("source", widths) == switch_um


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

def test_missing_netlist_fails(tmp_path, capsys):
    assert wiring.main([str(tmp_path / "none.spice")]) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert "missing" in err


def test_garbled_netlist_fails(capsys):
    assert wiring.main([str(CASES / "gate_garbled.spice")]) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert "0.5x" in err


def test_net_without_drain_terminals_fails():
    with pytest.raises(GateError, match="net D has no MOS hv drain terminal"):
        solve("wiring_no_drain.spice", "drain")


def test_floating_sink_terminal_fails():
    with pytest.raises(GateError, match="1 hv source terminals of mid are not connected "
                                        "to the lv drain terminal mid.a1"):
        solve("wiring_floating.spice", "mid")


def test_terminal_without_resistor_fails(tmp_path):
    text = (CASES / "wiring_ladder.spice").read_text().replace("X7 D.n3", "X7 D.n9")
    path = tmp_path / "bare.spice"
    path.write_text(text)
    with pytest.raises(GateError, match="1 hv drain terminals of D are not connected to D"):
        solve(path, "drain")


def test_drain_and_source_on_one_net_fails(tmp_path):
    text = (CASES / "wiring_ladder.spice").read_text().replace("mid.a3 G.n3 VSS.n3",
                                                              "mid.a3 G.n3 mid.a2")
    path = tmp_path / "shorted.spice"
    path.write_text(text)
    with pytest.raises(GateError, match="X3 has drain and source on net mid"):
        solve(path, "mid")


def test_sources_on_the_sinks_fail(tmp_path):
    path = tmp_path / "same.spice"
    path.write_text(".subckt cell D G GC VSS\nR1 mid mid.a1 1.0\n"
                    "X1 mid.a1 G VSS VSS sg13_lv_nmos w=5u l=0.13u\n"
                    "X2 D GC mid.a1 mid sg13_hv_nmos w=5u l=0.45u\n.ends\n")
    with pytest.raises(GateError, match="sits on the same nodes as the hv source"):
        solve(path, "mid")


def test_missing_array_fails(tmp_path):
    text = (CASES / "wiring_ladder.spice").read_text().replace("sg13_lv_nmos", "sg13_lv_pmos")
    path = tmp_path / "no_switch.spice"
    path.write_text(text)
    with pytest.raises(GateError, match="no sg13_lv_nmos instance for the switch array"):
        wiring.array_widths(resistance.read_netlist(path))


def test_widths_need_straps(capsys):
    assert wiring.main([str(CASES / "wiring_ladder.spice"), "--widths", "40", "40"]) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert "--widths needs --straps" in err


# ------------------------------------------------------------------------------
# Trunks, buses and the scaling rule
# ------------------------------------------------------------------------------

TRUNK = ["Metal5", "TopMetal1"]


def test_strap_parts_in_both_orders():
    cascode = line_ohm(TRUNK, 20, 2) / 2 / 3
    switch = line_ohm(TRUNK, 10, 2) / 2 / 3
    for rows in (straps(), straps()[::-1]):
        trunk, fixed = wiring.strap_parts(rows, "drain")
        assert trunk == {"cascode": pytest.approx(cascode)}
        bus = line_ohm(["TopMetal1"], 20, 2) / 12
        assert fixed == pytest.approx(line_ohm(TRUNK, 4, 2) / 2 + bus)
        trunk, fixed = wiring.strap_parts(rows, "mid")
        assert trunk == {"switch": pytest.approx(switch), "cascode": pytest.approx(cascode)}
        assert fixed == pytest.approx(line_ohm(TRUNK, 4, 2) / 2)


def test_strap_rows_missing_fail():
    rows = [row for row in straps() if row["name"] != "VSS bus"]
    with pytest.raises(GateError, match="no 'VSS bus' rows"):
        wiring.strap_parts(rows, "source")


def test_trunks_over_the_extraction_fail(tmp_path):
    rows = straps()
    for row in rows:
        if row["name"].startswith("switch source trunk"):
            row["box"] = [row["box"][0], 0.0, row["box"][0] + 0.01, 1000.0]
    path = tmp_path / "long.json"
    path.write_text(json.dumps({"straps": rows}))
    with pytest.raises(GateError, match="trunks and bus of source"):
        wiring.figures(CASES / "wiring_ladder.spice", path)


@pytest.mark.parametrize("switch_um, cascode_um, expected", [
    (2000.0, 1000.0, 200 * (1 / 2000 + 1 / 1000) / 2 + 0.01 * 2 + 0.03 + 0.005),
    (1000.0, 2000.0, 200 * (1 / 1000 + 1 / 2000) / 2 + 0.01 + 0.03 * 2 + 0.005),
])
def test_scaled_mid_in_both_orders(switch_um, cascode_um, expected):
    result = {"switch_width_um": 1000.0, "cascode_width_um": 1000.0, "mid_local_ohm_um": 200.0,
              "mid_switch_trunk_ohm": 0.01, "mid_cascode_trunk_ohm": 0.03, "mid_fixed_ohm": 0.005}
    assert wiring.scaled_ohm(result, "mid", switch_um, cascode_um) == pytest.approx(expected)


def test_scaled_drain_at_the_drawn_width_is_the_figure(capsys):
    assert wiring.main([str(CASES / "wiring_ladder.spice"), "--straps",
                        str(CASES / "wiring_straps.json"), "--widths", "20", "20"]) == 0
    lines = printed(capsys)
    for name in ("drain", "source", "mid"):
        for key in ("scaled_ohm", "scaled_rw_ohm"):
            assert float(lines[f"{name}_{key}"]) == pytest.approx(
                float(lines[f"{name}_wiring_ohm"]), rel=1e-3)


def test_scaled_at_no_width_fails():
    with pytest.raises(GateError, match="must be positive"):
        wiring.scaled_ohm({"switch_width_um": 1.0, "cascode_width_um": 1.0}, "drain", 0.0, 1.0)


# ------------------------------------------------------------------------------
# ngspice on the same networks
# ------------------------------------------------------------------------------

def test_spice_on_the_ladder(tmp_path):
    load, _, _ = wiring.net_load(resistance.read_netlist(CASES / "wiring_ladder.spice"), "mid")
    assert wiring.spice_ohm(load, tmp_path / "mid") == pytest.approx(ladder_ohm(2.5), rel=1e-4)


@pytest.fixture(scope="module")
def built():
    assert BUILT.is_file(), f"{BUILT} is missing: run 'make build' first"
    return resistance.read_netlist(BUILT)


@pytest.mark.parametrize("figure", ["drain", "source", "mid"])
def test_built_cell_against_spice(built, figure, tmp_path):
    load, count, _ = wiring.net_load(built, figure)
    assert count == 300
    matrix = resistance.matrix_ohm(load)
    assert wiring.spice_ohm(load, tmp_path / figure) == pytest.approx(matrix, rel=0.01)


# ------------------------------------------------------------------------------
# Scaling rule against the cell drawn with twice the rows
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def grown(tmp_path_factory):
    # Setup faults go through pytest.fail, so the strict xfail below cannot take them.
    if not BUILT_STRAPS.is_file():
        pytest.fail(f"{BUILT_STRAPS} is missing: run 'make build' first")
    workdir = tmp_path_factory.mktemp("rows_6_10")
    gds = workdir / "classe_switch.gds"
    if classe_switch.main([str(ROOT / "benches/wiring/rows_6_10.toml"), str(gds)]) != 0:
        pytest.fail("the cell with twice the rows was not drawn")
    netlist = workdir / "classe_switch.spice"
    extract.extract(gds, "classe_switch", ["D", "G", "GC", "VSS"], netlist, workdir, "VSS",
                    workdir / "classe_switch.rings.json", resistance=True)
    measured = wiring.figures(netlist)
    widths = (measured["switch_width_um"], measured["cascode_width_um"])
    if widths != pytest.approx((3000, 3000)):
        pytest.fail(f"the grown cell has arrays of {widths} um")
    drawn = wiring.figures(BUILT, BUILT_STRAPS)
    return {name: (measured[f"{name}_wiring_ohm"], wiring.scaled_ohm(drawn, name, 3000, 3000),
                   drawn[f"{name}_wiring_ohm"] / 2)
            for name in wiring.FIGURES}


@pytest.mark.parametrize("figure", ["drain", "source", "mid"])
def test_rule_beats_plain_width_scaling(grown, figure):
    measured, rule, plain = grown[figure]
    assert abs(rule / measured - 1) < 0.2, grown[figure]
    assert abs(rule / measured - 1) < abs(plain / measured - 1), grown[figure]


SLOW_GROWTH = ("the extracted figures grow with the rows faster than the strap table's trunk "
               "part, so the rule reads 10 to 15 % low at twice the rows")


@pytest.mark.xfail(strict=True, raises=AssertionError, reason=SLOW_GROWTH)
@pytest.mark.parametrize("figure", ["drain", "source", "mid"])
def test_rule_within_five_percent(grown, figure):
    measured, rule, _ = grown[figure]
    assert rule == pytest.approx(measured, rel=0.05)
