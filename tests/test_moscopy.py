# ==============================================================================
# test_moscopy.py   Well cells copied without isolbox
# ==============================================================================

import gdstk
import pytest

from spokelay import kit, moscopy

NETLIST = """** sch_path: cell.sch
.subckt cell D G S T VSS
*.PININFO D:B G:I S:B T:B VSS:B
XM1 D G S S sg13_lv_nmos w=80u l=0.13u ng=16 m=1
XD1 S T VSS isolbox l=16.46u w=15.1u
.ends
"""


def drawn(path, patches=1, texts=1, name="cell"):
    """A top cell with one NWell box, a subcell and isolbox markers."""
    library = gdstk.Library()
    sub = library.new_cell("sub")
    sub.add(gdstk.rectangle((0, 0), (1, 1), layer=1, datatype=0))
    top = library.new_cell(name)
    top.add(gdstk.Reference(sub))
    top.add(gdstk.rectangle((0, 0), (20, 20), layer=31, datatype=0))
    layer, datatype = kit.LAYERS["Recog.diode"]
    for index in range(patches):
        top.add(gdstk.rectangle((index, 0), (index + 0.5, 0.5), layer=layer, datatype=datatype))
    layer, texttype = kit.LAYERS["TEXT"]
    for index in range(texts):
        top.add(gdstk.Label("isolbox", (index + 0.25, 0.25), layer=layer, texttype=texttype))
    top.add(gdstk.Label("D", (5, 5), layer=layer, texttype=texttype))
    library.write_gds(str(path))
    return path


# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

def test_layout_copy(tmp_path):
    target = tmp_path / "copy.gds"
    assert moscopy.layout_copy(drawn(tmp_path / "cell.gds"), "cell", target) == 1
    library = gdstk.read_gds(str(target))
    (top,) = library.top_level()
    assert top.name == "cell_mos_copy"
    assert [(p.layer, p.datatype) for p in top.polygons] == [(31, 0)]
    assert [label.text for label in top.labels] == ["D"]
    assert {cell.name for cell in library.cells} == {"cell_mos_copy", "sub"}


def test_layout_copy_two_wells(tmp_path):
    source = drawn(tmp_path / "cell.gds", patches=2, texts=2)
    assert moscopy.layout_copy(source, "cell", tmp_path / "copy.gds") == 2


@pytest.mark.parametrize("patches, texts", [(0, 1), (1, 0), (0, 0), (2, 1), (1, 2)])
def test_layout_copy_refuses_odd_markers(tmp_path, patches, texts):
    source = drawn(tmp_path / "cell.gds", patches=patches, texts=texts)
    with pytest.raises(moscopy.CopyError):
        moscopy.layout_copy(source, "cell", tmp_path / "copy.gds")


def test_layout_copy_refuses_other_top(tmp_path):
    source = drawn(tmp_path / "cell.gds", name="other")
    with pytest.raises(moscopy.CopyError, match="no top cell cell"):
        moscopy.layout_copy(source, "cell", tmp_path / "copy.gds")


def test_layout_copy_refuses_missing_and_garbled(tmp_path):
    with pytest.raises(moscopy.CopyError):
        moscopy.layout_copy(tmp_path / "none.gds", "cell", tmp_path / "copy.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a stream file")
    with pytest.raises(moscopy.CopyError):
        moscopy.layout_copy(garbled, "cell", tmp_path / "copy.gds")


# ------------------------------------------------------------------------------
# Schematic netlist
# ------------------------------------------------------------------------------

def test_schematic_copy(tmp_path):
    source = tmp_path / "cell.spice"
    source.write_text(NETLIST)
    target = tmp_path / "copy.spice"
    assert moscopy.schematic_copy(source, "cell", target) == 1
    text = target.read_text()
    assert ".subckt cell_mos_copy D G S T VSS" in text
    assert "XM1 D G S S sg13_lv_nmos w=80u" in text
    assert "isolbox" not in text.lower()


def test_schematic_copy_two_wells(tmp_path):
    source = tmp_path / "cell.spice"
    source.write_text(NETLIST.replace(".ends", "XD2 S T VSS isolbox l=2u w=2u\n.ends"))
    assert moscopy.schematic_copy(source, "cell", tmp_path / "copy.spice") == 2
    assert "isolbox" not in (tmp_path / "copy.spice").read_text().lower()


def test_schematic_copy_refuses_no_isolbox(tmp_path):
    source = tmp_path / "cell.spice"
    source.write_text(NETLIST.replace("XD1 S T VSS isolbox l=16.46u w=15.1u\n", ""))
    with pytest.raises(moscopy.CopyError, match="no isolbox"):
        moscopy.schematic_copy(source, "cell", tmp_path / "copy.spice")


def test_schematic_copy_refuses_other_subcircuit(tmp_path):
    source = tmp_path / "cell.spice"
    source.write_text(NETLIST)
    with pytest.raises(moscopy.CopyError, match="no subcircuit"):
        moscopy.schematic_copy(source, "other", tmp_path / "copy.spice")


def test_schematic_copy_refuses_missing_and_garbled(tmp_path):
    with pytest.raises(moscopy.CopyError):
        moscopy.schematic_copy(tmp_path / "none.spice", "cell", tmp_path / "copy.spice")
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(".subckt cell D G\nXM1 D G D D sg13_lv_nmos w=1u l=0.13u\n")
    with pytest.raises(moscopy.CopyError):
        moscopy.schematic_copy(garbled, "cell", tmp_path / "copy.spice")
    garbled.write_text("** cell\n" + garbled.read_text())
    with pytest.raises(moscopy.CopyError):
        moscopy.schematic_copy(garbled, "cell", tmp_path / "copy.spice")


def test_command_line_fails_on_error(tmp_path, capsys):
    assert moscopy.main(["cell", "--gds", str(tmp_path / "none.gds"), str(tmp_path / "x.gds")]) == 1
    assert "moscopy:" in capsys.readouterr().err
