# ==============================================================================
# test_iso_ring_cell.py   Isolated NMOS ring cell and its schematic
# ==============================================================================

import re

import pytest

import iso_ring
from spokelay import checks, ring, switch


@pytest.fixture(scope="module")
def drawn(tmp_path_factory, root):
    spec = switch.read_spec(root / "design/primitives/iso_ring.toml")
    workdir = tmp_path_factory.mktemp("iso")
    layout, records, wells = iso_ring.draw(spec, workdir / "devices")
    gds = workdir / "iso_ring.gds"
    layout.write(str(gds))
    return gds, ring.write_table(gds, "iso_ring", "tests", records, wells), records


def test_rings_close(drawn):
    gds, table, records = drawn
    results = checks.check_rings(gds, table)
    assert [result["name"] for result in results] == [record.name for record in records]
    assert all(not result["failures"] for result in results)


def test_ring_nets(drawn):
    _, _, records = drawn
    assert [record.net for record in records] == ["S", "T", "T", "VSS"]


def test_schematic_holds_the_sizes(root):
    spec = switch.read_spec(root / "design/primitives/iso_ring.toml")
    text = (root / "design/primitives/iso_ring.sch").read_text()
    assert f"w={spec.finger_width * spec.fingers:g}u" in text
    assert f"ng={spec.fingers}" in text
    assert re.search(r"lab=T\}", text) and re.search(r"lab=VSS\}", text)
