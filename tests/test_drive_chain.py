# ==============================================================================
# test_drive_chain.py   Generated schematics of the drive chain
# ==============================================================================

import pytest

import drive_chain
from spokelay import schematic


def tables():
    return drive_chain.parts(drive_chain.interstage_values())


@pytest.mark.parametrize("cell", drive_chain.CELLS)
def test_committed_schematic_is_the_generated_one(cell):
    text = schematic.schematic(tables()[cell], drive_chain.TITLES[cell] + " (generated "
                               "by drive_chain.py, do not edit)", drive_chain.PORTS[cell])
    assert (drive_chain.HERE / f"{cell}.sch").read_text() == text


def test_interstage_values_from_the_sizing_table():
    values = drive_chain.interstage_values()
    sizes = {name: size for name, _, _, size in tables()["interstage_match"]}
    assert sizes["C4"]["ff"] == round(values["coupling_pf"] * 1e3)
    assert sizes["C5"]["ff"] == round(values["trap_capacitance_pf"] * 1e3)


def test_kit_devices_and_project_spirals_only():
    models = {model for cell in tables().values() for _, model, _, _ in cell}
    assert models == {"cap_cmim", "inductor2", "rppd", "sg13_lv_nmos", "sg13_lv_pmos", "isolbox"}


def test_cascode_body_on_its_own_source_in_an_isolated_well():
    parts = {name: pins for name, _, pins, _ in tables()["preamplifier"]}
    assert parts["M2"]["B"] == parts["M2"]["S"] == parts["D1"]["WELL"]
    assert parts["D1"]["NWELL"] == "VDD"


def test_missing_sizing_table_fails(tmp_path):
    with pytest.raises(drive_chain.ChainError):
        drive_chain.interstage_values(tmp_path / "none.toml")


def test_sizing_table_without_the_interstage_fails(tmp_path):
    path = tmp_path / "table.toml"
    path.write_text("[interstage]\ncoupling_pf = 6.9\ntrap_inductance_nh = 2.0\n")
    with pytest.raises(drive_chain.ChainError):
        drive_chain.interstage_values(path)


def test_garbled_sizing_table_fails(tmp_path):
    path = tmp_path / "table.toml"
    path.write_text("[interstage\ncoupling_pf = \n")
    with pytest.raises(drive_chain.ChainError):
        drive_chain.interstage_values(path)


def test_undrawable_spiral_fails():
    with pytest.raises(drive_chain.ChainError):
        drive_chain.spiral("a", "b", 500e-9, 10.0)


def test_well_grows_with_the_width():
    assert drive_chain.well(240.0) > drive_chain.well(120.0) > drive_chain.well(60.0)


def test_spiral_figures_at_every_corner():
    rows = drive_chain.spiral_figures(tables())
    assert len(rows) == 3 * 3
    quality = {(name, corner): figures["q"] for _, name, corner, figures in rows}
    for name in ("L1", "L2", "L3"):
        assert quality[(name, "ss_hot")] < quality[(name, "tt")] < quality[(name, "ff_cold")]
