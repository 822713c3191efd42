# ==============================================================================
# test_gate_resistance.py   Lumped gate resistance of an extracted cell
# ==============================================================================

import json
from pathlib import Path

import pytest

import gate_resistance
from spokelay import extract, kit, resistance

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"


def ladder_ohm(segment, count):
    return segment * sum((k / count) ** 2 for k in range(1, count + 1))


def wiring(name, port):
    return resistance.wiring_ohm(resistance.read_netlist(CASES / name), port)[0]


def straps():
    return json.loads((CASES / "gate_straps.json").read_text())["straps"]


# extracted wiring
@pytest.mark.parametrize("name, g_segment, gc_segment", [
    ("gate_ladder.spice", 0.5, 2.0),
    ("gate_ladder_swapped.spice", 2.0, 0.5),
])
def test_ladders_in_both_orders(name, g_segment, gc_segment):
    assert wiring(name, "G") == pytest.approx(ladder_ohm(g_segment, 4))
    assert wiring(name, "GC") == pytest.approx(ladder_ohm(gc_segment, 4))


def test_gate_terminals_counted():
    assert resistance.wiring_ohm(resistance.read_netlist(CASES / "gate_ladder.spice"), "G")[1] == 4


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(resistance.GateError, match="missing"):
        resistance.read_netlist(tmp_path / "none.spice")


def test_port_not_in_netlist_fails():
    with pytest.raises(resistance.GateError, match="not a port"):
        wiring("gate_ladder.spice", "GB")


def test_net_without_gate_fails():
    with pytest.raises(resistance.GateError, match="no MOS gate"):
        wiring("gate_no_gate.spice", "G")


def test_garbled_resistor_fails():
    with pytest.raises(resistance.GateError, match="cannot read resistance '0.5x'"):
        resistance.read_netlist(CASES / "gate_garbled.spice")


def test_zero_ohm_resistor_fails(tmp_path):
    path = tmp_path / "zero.spice"
    path.write_text(".subckt cell G\nR1 G G__n1 0\n.ends\n")
    with pytest.raises(resistance.GateError, match="must be positive"):
        resistance.read_netlist(path)


def test_floating_gate_fails():
    with pytest.raises(resistance.GateError, match="1 gate terminals of G are not connected"):
        wiring("gate_floating.spice", "G")


def test_failure_prints_no_figure(capsys):
    assert gate_resistance.main([str(CASES / "gate_garbled.spice"), "G"]) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert "0.5x" in err


# finger poly
def test_model_cards():
    assert resistance.card_sheet_ohm("sg13_lv_nmos", 0) == 0.0
    assert resistance.card_sheet_ohm("sg13_lv_nmos", 1) == pytest.approx(3.0)
    assert resistance.card_sheet_ohm("sg13_hv_nmos", 0) == pytest.approx(20.0)


def test_poly_of_four_fingers():
    netlist = resistance.read_netlist(CASES / "gate_ladder.spice")
    assert resistance.poly_ohm(netlist, "G") == pytest.approx(7.0 * 5 / 0.13 / 12 / 4)
    assert resistance.poly_ohm(netlist, "GC") == pytest.approx(20.0 * 5 / 0.45 / 12 / 4)


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="does not exist"):
        resistance.card_sheet_ohm("sg13_lv_nmos", 0)


def test_report_lines(capsys):
    assert gate_resistance.main([str(CASES / "gate_ladder.spice"), "G",
                                 "--straps", str(CASES / "gate_straps.json")]) == 0
    lines = dict(map(str.strip, line.split("=")) for line in capsys.readouterr().out.splitlines())
    total = float(lines["gate_wiring_ohm"]) + float(lines["gate_poly_ohm"])
    assert float(lines["gate_total_ohm"]) == pytest.approx(total, rel=1e-3)
    assert "gate_hand_wiring_ohm" in lines


# hand calculation
def test_hand_rows_in_both_orders():
    sheet = kit.SHEET_OHM
    long_bar = sheet["Metal2"] * 20 / 0.5 / 3
    short_bar = 1 / (1 / (sheet["Metal1"] * 10 / 0.5) + 1 / (sheet["Metal2"] * 10 / 0.5)) / 3
    riser = sheet["Metal2"] * 1 / 0.5
    bus = sheet["Metal2"] * 10 / 2 / 12
    expected = 1 / (1 / (riser + long_bar) + 1 / (riser + short_bar)) + bus
    assert resistance.hand_wiring_ohm(straps(), "switch") == pytest.approx(expected)
    assert resistance.hand_wiring_ohm(straps()[::-1], "switch") == pytest.approx(expected)


def test_hand_without_rows_fails():
    with pytest.raises(resistance.GateError, match="no 'cascode gate bar' rows"):
        resistance.hand_wiring_ohm(straps(), "cascode")


def test_hand_bar_without_riser_fails():
    rows = [row for row in straps() if row["name"] != "switch gate riser 3"]
    with pytest.raises(resistance.GateError, match="touches 0 risers"):
        resistance.hand_wiring_ohm(rows, "switch")


def test_hand_unknown_layer_fails():
    rows = straps()
    rows[0]["layers"] = ["Metal9"]
    with pytest.raises(resistance.GateError, match="no sheet resistance for Metal9"):
        resistance.hand_wiring_ohm(rows, "switch")


# built and extracted layout
@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    gds = ROOT / "build/gds/classe_switch.gds"
    assert gds.is_file(), "build/gds/classe_switch.gds is missing: run 'make build' first"
    workdir = tmp_path_factory.mktemp("extracted")
    netlist = workdir / "classe_switch.spice"
    extract.extract(gds, "classe_switch", ["D", "G", "GC", "VSS"], netlist, workdir, "VSS",
                    ROOT / "build/gds/classe_switch.rings.json", resistance=True)
    return netlist


@pytest.mark.parametrize("port", ["G", "GC"])
def test_extracted_wiring_against_the_hand_value(extracted, port):
    figures = resistance.figures(extracted, port, ROOT / "build/gds/classe_switch.straps.json")
    ratio = figures["gate_wiring_ohm"] / figures["gate_hand_wiring_ohm"]
    assert 0.67 < ratio < 1.5, figures


# net pieces in both namings
@pytest.mark.parametrize("node, port, expected", [
    ("G", "G", True), ("G__3", "G", True), ("G.n12", "G", True), ("G.t4", "G", True),
    ("GC.n1", "G", False), ("GC__2", "G", False), ("G.n1", "GC", False), ("mid.t3", "G", False)])
def test_net_pieces(node, port, expected):
    assert resistance.on_net(node, port) is expected
