# ==============================================================================
# test_extract.py   Extraction of cells that hold spirals
# ==============================================================================

import re

import klayout.db as db
import pytest

from spokelay import extract, inductor, kit, spice, spiral


def drawn(tmp_path, *args, labels=True):
    layout = db.Layout()
    layout.dbu = 0.001
    geometry = spiral.draw(layout, spiral.SpiralSpec(*args), "top")
    if not labels:
        geometry.cell.shapes(layout.layer(*kit.LAYERS["TopMetal2.text"])).clear()
    path = tmp_path / "top.gds"
    layout.write(str(path))
    return path


def elements(text):
    return [line for line in text.splitlines() if line and line[0] not in "*."]


def test_instance_carries_the_measured_geometry(tmp_path):
    path = drawn(tmp_path, 8.0, 2.0, 100.0, 2)
    extract.extract(path, "top", ["LA", "LB"], tmp_path / "out.spice", tmp_path / "work")
    text = (tmp_path / "out.spice").read_text()
    assert "XL1 LA LB GND inductor2 w=8u s=2u d=100u nr_r=2 shunt_out=0.9" in text
    assert re.search(r"^\.subckt top LA LB$", text, re.MULTILINE)


def test_wiring_share_of_the_shunt_branch(tmp_path):
    path = drawn(tmp_path, 8.0, 2.0, 100.0, 2)
    extract.extract(path, "top", ["LA", "LB"], tmp_path / "out.spice", tmp_path / "work")
    values = {line.split()[0]: float(line.split()[3]) for line in
              elements((tmp_path / "out.spice").read_text()) if line[:3] in ("Cox", "Rsi", "Csi")}
    branch = inductor.network(8.0, 2.0, 100.0, 2)
    assert values["Coxa_L1"] == pytest.approx(0.9 * branch.c_oxide / 2, rel=1e-5)
    assert values["Rsib_L1"] == pytest.approx(branch.r_substrate / 0.9, rel=1e-5)
    assert values["Csia_L1"] == pytest.approx(0.9 * branch.c_substrate, rel=1e-5)


DECK = """\
* extracted spiral against the whole model
.lib {models}/cornerRES.lib {res}
.lib {models}/cornerCAP.lib {cap}
.include {library}
.include {netlist}
.temp {temp}
X1 a 0 top
V1 a 0 dc 0 ac 1
.control
ac lin 1 2.45G 2.45G
let zin = -1/i(V1)
let zr = real(zin)
let zi = imag(zin)
echo "zr = $&zr"
echo "zi = $&zi"
.endc
.end
"""


def impedance(tmp_path, netlist, res, cap, temp):
    library = tmp_path / "inductor2.spice"
    library.write_text(inductor.subcircuit())
    deck = tmp_path / f"{netlist.stem}_{res}.sp"
    deck.write_text(DECK.format(models=kit.pdk_root() / "libs.tech/ngspice/models", res=res,
                                cap=cap, library=library, netlist=netlist, temp=temp))
    values = spice.echoed(spice.run(deck.name, tmp_path, timeout=120), ("zr", "zi"))
    return complex(values["zr"], values["zi"])


@pytest.mark.parametrize("res, cap, temp", [("res_typ", "cap_typ", 27), ("res_wcs", "cap_wcs", 85),
                                            ("res_bcs", "cap_bcs", -40)])
def test_split_branch_simulates_as_the_whole_model(tmp_path, res, cap, temp):
    path = drawn(tmp_path, 8.0, 2.0, 100.0, 2)
    split = tmp_path / "split.spice"
    extract.extract(path, "top", ["LA", "LB"], split, tmp_path / "work")
    whole = tmp_path / "whole.spice"
    text = split.read_text().replace("shunt_out=0.9", "shunt_out=0")
    whole.write_text("\n".join(line for line in text.splitlines()
                               if not re.match(r"^(Cox|Rsi|Csi)", line)) + "\n")
    assert impedance(tmp_path, split, res, cap, temp) == pytest.approx(
        impedance(tmp_path, whole, res, cap, temp), rel=1e-5)


def test_unlabelled_lead_gets_a_net_name(tmp_path):
    path = drawn(tmp_path, 8.0, 2.0, 100.0, 2, labels=False)
    spirals, wells = extract.extract(path, "top", ["L1_LA", "L1_LB"], tmp_path / "out.spice",
                                     tmp_path / "work")
    assert not wells
    assert spirals[0].nets == {"LA": "L1_LA", "LB": "L1_LB"}


def test_cell_without_spiral_fails(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("top")
    cell.shapes(layout.layer(*kit.LAYERS["TopMetal2"])).insert(db.Box(0, 0, 5000, 5000))
    layout.write(str(tmp_path / "plain.gds"))
    with pytest.raises(extract.ExtractError, match="neither a spiral nor an isolated well"):
        extract.extract(tmp_path / "plain.gds", "top", ["A"], tmp_path / "out.spice",
                        tmp_path / "work")


def test_square_spiral_is_refused(tmp_path):
    path = drawn(tmp_path, 5.0, 2.5, 50.0, 2, "square")
    with pytest.raises(extract.ExtractError, match="square"):
        extract.extract(path, "top", ["LA", "LB"], tmp_path / "out.spice", tmp_path / "work")


def test_garbled_layout_fails(tmp_path):
    (tmp_path / "bad.gds").write_text("garbage\n")
    with pytest.raises(inductor.InductorError):
        extract.extract(tmp_path / "bad.gds", "top", ["LA", "LB"], tmp_path / "out.spice",
                        tmp_path / "work")


def test_cli_reports_a_failure(tmp_path):
    assert extract.main([str(tmp_path / "none.gds"), "top", str(tmp_path / "out.spice"),
                         "--ports", "LA LB"]) == 1
