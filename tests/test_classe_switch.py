# ==============================================================================
# test_classe_switch.py   Sizes input, schematic agreement and layout build
# ==============================================================================

import re

import klayout.db as db
import pytest

import classe_switch
from spokelay import checks, kit, ring, switch

SIZES = """
[switch]
device = "sg13_lv_nmos"
finger_width = 5.0
length = 0.13
fingers = 300
rows = 3
gate_cap_ff_per_um = 2.0
gate_swing_v = 0.75
[cascode]
device = "sg13_hv_nmos"
finger_width = 5.0
length = 0.45
fingers = 300
rows = 5
gate_cap_ff_per_um = 0.92
gate_swing_v = 1.45
[drain]
dc_ma = 62.5
rms_ma = 96.0
[trunks]
slots = 14
[well]
tie = "D"
"""


def write(tmp_path, text):
    path = tmp_path / "switch.toml"
    path.write_text(text)
    return path


# bad sizes input
def test_missing_sizes_file(tmp_path):
    with pytest.raises(classe_switch.SizesError, match="missing"):
        classe_switch.read_sizes(tmp_path / "none.toml")


def test_garbled_sizes_file(tmp_path):
    with pytest.raises(classe_switch.SizesError, match="not valid TOML"):
        classe_switch.read_sizes(write(tmp_path, "[switch\nfingers = ="))


def test_missing_key(tmp_path):
    with pytest.raises(classe_switch.SizesError, match=r"\[cascode\] has no 'rows'"):
        classe_switch.read_sizes(write(tmp_path, SIZES.replace("rows = 5\n", "")))


def test_text_for_a_number(tmp_path):
    with pytest.raises(classe_switch.SizesError, match="is not a number"):
        classe_switch.read_sizes(write(tmp_path, SIZES.replace("length = 0.45", 'length = "0.45"')))


def test_swapped_devices(tmp_path):
    text = SIZES.replace('"sg13_lv_nmos"', '"x"').replace('"sg13_hv_nmos"', '"sg13_lv_nmos"')
    with pytest.raises(classe_switch.SizesError, match="must be sg13_lv_nmos"):
        classe_switch.read_sizes(write(tmp_path, text.replace('"x"', '"sg13_hv_nmos"')))


def test_sizes_read(tmp_path):
    assert classe_switch.read_sizes(write(tmp_path, SIZES))["well"]["tie"] == "D"


@pytest.mark.parametrize("tie", ['"mid"', '"VSS"', '"GC"', "3", '"V DD"'])
def test_tie_that_the_cell_cannot_take(tmp_path, tie):
    with pytest.raises(classe_switch.SizesError, match=r"\[well\] tie"):
        classe_switch.read_sizes(write(tmp_path, SIZES.replace('tie = "D"', f"tie = {tie}")))


def test_missing_well_table(tmp_path):
    with pytest.raises(classe_switch.SizesError, match=r"table \[well\] is missing"):
        classe_switch.read_sizes(write(tmp_path, SIZES.replace('[well]\ntie = "D"\n', "")))


def test_odd_slot_count(tmp_path):
    with pytest.raises(classe_switch.SizesError, match="even"):
        classe_switch.read_sizes(write(tmp_path, SIZES.replace("slots = 14", "slots = 13")))


def test_cli_names_the_file(tmp_path, capsys):
    assert classe_switch.main([str(tmp_path / "none.toml"), str(tmp_path / "x.gds")]) == 1
    assert "none.toml" in capsys.readouterr().err


# schematic holds the committed sizes
def test_schematic_matches_sizes(root):
    sizes = classe_switch.read_sizes(root / "design/classe_pa/switch.toml")
    text = (root / "design/classe_pa/classe_switch.sch").read_text()
    found = {}
    for block in re.findall(r"C \{sg13g2_pr/(sg13_\w+)\.sym\}[^{]*\{([^}]*)\}", text):
        model, body = block
        fields = dict(re.findall(r"(\w+)=(\S+)", body))
        found[model] = fields
    for part in ("switch", "cascode"):
        table = sizes[part]
        fields = found[table["device"]]
        width = table["finger_width"] * table["fingers"]
        assert float(fields["w"].rstrip("u")) == pytest.approx(width)
        assert float(fields["l"].rstrip("u")) == pytest.approx(table["length"])
        assert int(fields["ng"]) == table["fingers"]
        assert fields["m"] == "1"


# layout of the committed sizes
@pytest.fixture(scope="module")
def drawn(tmp_path_factory, root):
    sizes = classe_switch.read_sizes(root / "design/classe_pa/switch.toml")
    return classe_switch.draw(sizes, tmp_path_factory.mktemp("cell"))


def test_pins_are_labelled_on_metal(drawn):
    layout, top, *_ = drawn
    labels = {}
    for metal in ("Metal3", "TopMetal1"):
        for shape in top.shapes(layout.layer(*kit.LAYERS[metal + ".text"])).each():
            labels[shape.text.string] = metal
    assert labels == {"D": "TopMetal1", "VSS": "TopMetal1", "G": "Metal3", "GC": "Metal3"}


def test_cascode_sits_in_nbulay_inside_its_ring(drawn):
    layout, top, arrays, *_ = drawn
    nbulay = db.Region(top.begin_shapes_rec(layout.layer(*kit.LAYERS["nBuLay"]))).merged()
    nwell = db.Region(top.begin_shapes_rec(layout.layer(*kit.LAYERS["NWell"]))).merged()
    activ = db.Region(top.begin_shapes_rec(layout.layer(*kit.LAYERS["Activ"]))).merged()
    assert nbulay.count() == 1 and nwell.count() == 1
    ring_hole = db.Region(nwell.bbox()) - nwell
    inside = activ & ring_hole
    assert not inside.is_empty()
    assert (inside - nbulay).is_empty()
    outside = activ - nbulay
    assert not outside.is_empty()


def test_finger_count_of_each_array(drawn):
    layout, top, arrays, *_ = drawn
    poly = db.Region(top.begin_shapes_rec(layout.layer(*kit.LAYERS["GatPoly"]))).merged()
    activ = db.Region(top.begin_shapes_rec(layout.layer(*kit.LAYERS["Activ"]))).merged()
    tgo = db.Region(top.begin_shapes_rec(layout.layer(*kit.LAYERS["ThickGateOx"]))).merged()
    gates = poly & activ
    assert (gates & tgo).count() == 300
    assert (gates - tgo).count() == 300


# every strap of the drawn cell meets the rule
def test_drawn_cell_passes_the_strap_check(drawn, tmp_path):
    layout, top, _, records, *_ = drawn
    gds = tmp_path / "classe_switch.gds"
    layout.write(str(gds))
    table = checks.write_table(gds, classe_switch.CELL, "test", records)
    results = checks.check_straps(gds, table)
    assert len(results) == len(records) > 600
    assert all(result["ok"] for result in results)


# gate path of both arrays in the strap table
def test_gate_path_is_in_the_strap_table(drawn, root):
    _, _, arrays, records, *_ = drawn
    for part, array in arrays.items():
        bars = [r for r in records if r["name"].startswith(f"{part} gate bar")]
        risers = [r for r in records if r["name"].startswith(f"{part} gate riser")]
        buses = [r for r in records if r["name"].startswith(f"{part} gate bus")]
        assert len(bars) == len(risers) == 2 * array.spec.rows and len(buses) == 1
        assert bars[0]["current_ma"] == pytest.approx(array.spec.gate_rms_ma / array.spec.rows / 2,
                                                      abs=1e-3)
        assert sorted(bars[0]["cuts"]) == ["Via1", "Via2", "Via3"]


def flat_copy(drawn, tmp_path):
    """Flat copy of the drawn cell, for damage by a test."""
    layout, top, _, records, *_ = drawn
    copy = db.Layout()
    copy.dbu = layout.dbu
    flat = copy.create_cell(top.name)
    flat.copy_tree(top)
    flat.flatten(-1, True)
    return copy, flat, records


def strap_check(copy, flat, records, tmp_path):
    gds = tmp_path / "damaged.gds"
    copy.write(str(gds))
    table = checks.write_table(gds, flat.name, "test", records)
    return {r["name"]: r for r in checks.check_straps(gds, table)}


def test_gate_bar_one_grid_step_narrow_fails(drawn, tmp_path):
    copy, flat, records = flat_copy(drawn, tmp_path)
    row = next(r for r in records if r["name"].startswith("switch gate bar"))
    x0, y0, x1, y1 = row["box"]
    notch = db.Region(db.DBox(x0, y1 - kit.GRID, x1, y1).to_itype(copy.dbu))
    for metal in ("Metal2", "Metal3", "Metal4"):
        index = copy.layer(*kit.LAYERS[metal])
        region = db.Region(flat.shapes(index)) - notch
        flat.shapes(index).clear()
        flat.shapes(index).insert(region)
    results = strap_check(copy, flat, records, tmp_path)
    assert not results[row["name"]]["ok"]
    assert results[row["name"]]["widths"]["Metal2"] == pytest.approx(y1 - y0 - kit.GRID)
    assert sum(not r["ok"] for r in results.values()) == 1


def test_gate_riser_one_cut_short_fails(drawn, tmp_path):
    copy, flat, records = flat_copy(drawn, tmp_path)
    row = next(r for r in records if r["name"].startswith("switch gate riser"))
    need = kit.cuts_for_current("Via2", row["current_ma"])
    index = copy.layer(*kit.LAYERS["Via2"])
    probe = db.Box(*(round(v / copy.dbu) for v in row["box"]))
    inside = [shape for shape in flat.shapes(index).each() if probe.contains(shape.bbox().center())]
    assert len(inside) >= need
    for shape in inside[need - 1:]:
        flat.shapes(index).erase(shape)
    results = strap_check(copy, flat, records, tmp_path)
    assert results[row["name"]]["cuts"]["Via2"] == (need - 1, need)
    assert not results[row["name"]]["ok"]


# every ring of the drawn cell closes
def test_rings_close(drawn, tmp_path):
    layout, top, _, _, rings, _ = drawn
    gds = tmp_path / "classe_switch.gds"
    layout.write(str(gds))
    table = ring.write_table(gds, top.name, "tests", rings)
    results = checks.check_rings(gds, table)
    assert len(results) == 4
    assert all(not result["failures"] for result in results)


# NWell tie of the cascode well
def test_well_record_follows_the_tie(drawn):
    *_, wells = drawn
    (well,) = wells
    assert (well.body, well.tie, well.substrate) == ("mid", "D", "VSS")


def test_tie_of_its_own_is_a_pin_of_the_tie_ring(root, tmp_path):
    sizes = classe_switch.read_sizes(root / "design/classe_pa/switch.toml")
    sizes["well"]["tie"] = "VDD"
    layout, top, *_, wells = classe_switch.draw(sizes, tmp_path / "devices")
    assert wells[0].tie == "VDD"
    texts = {shape.text.string for shape in
             top.shapes(layout.layer(*kit.LAYERS["Metal1.text"])).each()}
    assert {"VDD", "mid"} <= texts
    drawn_d = classe_switch.draw(classe_switch.read_sizes(root / "design/classe_pa/switch.toml"),
                                 tmp_path / "devices_d")
    via4 = layout.layer(*kit.LAYERS["Via4"])
    d_layout, d_top = drawn_d[0], drawn_d[1]
    d_via4 = d_layout.layer(*kit.LAYERS["Via4"])
    assert db.Region(top.begin_shapes_rec(via4)).count() < \
        db.Region(d_top.begin_shapes_rec(d_via4)).count()


def test_schematic_isolbox_is_the_drawn_well(drawn, root):
    *_, wells = drawn
    text = (root / "design/classe_pa/classe_switch.sch").read_text()
    (body,) = re.findall(r"C \{sg13g2_pr/isolbox\.sym\}[^{]*\{([^}]*)\}", text)
    fields = dict(re.findall(r"(\w+)=(\S+)", body))
    assert float(fields["l"].rstrip("u")) == pytest.approx(wells[0].length)
    assert float(fields["w"].rstrip("u")) == pytest.approx(wells[0].width)
