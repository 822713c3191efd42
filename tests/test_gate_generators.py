# ==============================================================================
# test_gate_generators.py   Generated schematic of the gate generators
# ==============================================================================

import pytest

import gate_generators
from spokelay import schematic
from spokelay.schematic import GeneratorError


def test_committed_schematic_is_the_generated_one():
    text = schematic.schematic(gate_generators.parts(*gate_generators.bypass_ff()),
                               gate_generators.TITLE, gate_generators.PORTS)
    assert gate_generators.SCHEMATIC.read_text() == text


def test_bypass_capacitors_from_the_sizing_table():
    assert gate_generators.bypass_ff() == (12149, 1066)


def test_missing_sizing_table_fails(tmp_path):
    with pytest.raises(GeneratorError):
        gate_generators.bypass_ff(tmp_path / "none.toml")


def test_sizing_table_without_the_bypass_fails(tmp_path):
    path = tmp_path / "table.toml"
    path.write_text("[operating_point]\nlv_bypass_pf = 12.1\n")
    with pytest.raises(GeneratorError):
        gate_generators.bypass_ff(path)


def test_garbled_sizing_table_fails(tmp_path):
    path = tmp_path / "table.toml"
    path.write_text("[operating_point\nlv_bypass_pf = \n")
    with pytest.raises(GeneratorError):
        gate_generators.bypass_ff(path)


def test_duplicate_part_fails():
    table = gate_generators.parts(12149, 1066)
    with pytest.raises(GeneratorError):
        schematic.schematic(table + table[:1], gate_generators.TITLE, gate_generators.PORTS)


def test_wrong_pins_fail():
    name, model, pins, size = gate_generators.parts(12149, 1066)[0]
    with pytest.raises(GeneratorError):
        schematic.schematic([(name, model, {"D": "a", "G": "b", "S": "c"}, size)],
                            gate_generators.TITLE, gate_generators.PORTS)
