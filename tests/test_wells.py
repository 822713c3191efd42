# ==============================================================================
# test_wells.py   Isolated wells, isolbox extraction and junction capacitance
# ==============================================================================

import json
import math

import klayout.db as db
import pytest

import iso_ring
import junction_ac
from spokelay import extract, kit, ring, switch, wells

WELL = {"name": "iso", "body": "S", "tie": "T", "substrate": "VSS",
        "box": [0.0, 0.0, 16.46, 15.1], "l": 16.46, "w": 15.1}
DECK_LINE = "D$17 S \\$2 VSS isolbox a=248.546p p=63.12u"
SCHEMATIC_LINE = "XD1 S T VSS isolbox l=16.46u w=15.1u"


def deck(line=DECK_LINE):
    return wells.deck_isolboxes(f".SUBCKT iso_ring VSS S G D\n{line}\n.ENDS iso_ring\n")


def schematic(line=SCHEMATIC_LINE):
    return wells.schematic_isolboxes(f".subckt iso_ring D G S T VSS\n{line}\n.ends\n")


# ------------------------------------------------------------------------------
# Netlist readers
# ------------------------------------------------------------------------------

def test_deck_line():
    (device,) = deck()
    assert device["isosub"] == "S" and device["nwell"] == "$2" and device["bn"] == "VSS"
    assert device["area_um2"] == pytest.approx(248.546)
    assert device["perimeter_um"] == pytest.approx(63.12)


def test_deck_line_with_continuation():
    (device,) = deck("D$17 S \\$2 VSS isolbox a=248.546p\n+ p=63.12u")
    assert device["perimeter_um"] == pytest.approx(63.12)


def test_schematic_line():
    (device,) = schematic()
    assert (device["isosub"], device["nwell"], device["bn"]) == ("S", "T", "VSS")
    assert (device["l"], device["w"]) == (pytest.approx(16.46), pytest.approx(15.1))


@pytest.mark.parametrize("line, message", [
    ("D$17 S \\$2 VSS isolbox a=248.546p", "has no p"),
    ("D$17 S \\$2 VSS isolbox a=lots p=63.12u", "not a number"),
    ("D$17 S \\$2 VSS isolbox a=248.546q p=63.12u", "not a number")])
def test_garbled_deck_line_fails(line, message):
    with pytest.raises(wells.WellError, match=message):
        deck(line)


def test_schematic_line_without_width_fails():
    with pytest.raises(wells.WellError, match="has no w"):
        schematic("XD1 S T VSS isolbox l=16.46u")


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

def test_matching_well_passes():
    assert wells.compare([WELL], deck(), schematic()) == []


@pytest.mark.parametrize("scale, fails", [(1.004, False), (1.006, True), (0.996, False),
                                          (0.994, True)])
def test_deck_area_just_within_and_past(scale, fails):
    line = f"D$17 S \\$2 VSS isolbox a={248.546 * scale:.6g}p p=63.12u"
    failures = wells.compare([WELL], deck(line), schematic())
    assert bool(failures) is fails
    assert all("area_um2" in failure for failure in failures)


@pytest.mark.parametrize("scale, fails", [(1.004, False), (1.006, True)])
def test_deck_perimeter_just_within_and_past(scale, fails):
    line = f"D$17 S \\$2 VSS isolbox a=248.546p p={63.12 * scale:.6g}u"
    assert bool(wells.compare([WELL], deck(line), schematic())) is fails


@pytest.mark.parametrize("length, fails", [("16.4605u", False), ("16.462u", True),
                                           ("16.458u", True)])
def test_schematic_size_just_within_and_past(length, fails):
    line = f"XD1 S T VSS isolbox l={length} w=15.1u"
    assert bool(wells.compare([WELL], deck(), schematic(line))) is fails


@pytest.mark.parametrize("deck_line, schematic_line, message", [
    ("D$17 S \\$2 GND isolbox a=248.546p p=63.12u", SCHEMATIC_LINE, "bn on GND"),
    ("D$17 D \\$2 VSS isolbox a=248.546p p=63.12u", SCHEMATIC_LINE, "0 isolbox on body S"),
    (DECK_LINE, "XD1 S D VSS isolbox l=16.46u w=15.1u", "schematic isolbox on D, VSS"),
    (DECK_LINE, "XD1 T S VSS isolbox l=16.46u w=15.1u", "schematic has 0 isolbox"),
    ("", SCHEMATIC_LINE, "extracts 0 isolbox for 1"),
    (DECK_LINE, "", "holds 0 isolbox for 1")])
def test_wrong_nets_and_counts_fail(deck_line, schematic_line, message):
    failures = wells.compare([WELL], deck(deck_line), schematic(schematic_line))
    assert any(message in failure for failure in failures), failures


def test_second_isolbox_on_one_body_fails():
    twice = DECK_LINE + "\n" + DECK_LINE.replace("D$17", "D$18")
    failures = wells.compare([WELL], deck(twice), schematic())
    assert any("2 isolbox on body S" in failure for failure in failures)


# ------------------------------------------------------------------------------
# Ring table wells
# ------------------------------------------------------------------------------

def write_rings(tmp_path, wells_list):
    path = tmp_path / "case.rings.json"
    path.write_text(json.dumps({"cell": "case", "rings": [], "wells": wells_list}))
    return path


@pytest.mark.parametrize("change, message", [
    ({"tie": None}, "has no tie"),
    ({"box": [0, 0, -1, 15.1]}, "is not x0, y0, x1, y1"),
    ({"l": 16.48}, "l = 16.48 is not its box side"),
    ({"w": "wide"}, "w = 'wide' is not its box side")])
def test_garbled_well_record_fails(tmp_path, change, message):
    well = dict(WELL)
    for key, value in change.items():
        if value is None:
            del well[key]
        else:
            well[key] = value
    with pytest.raises(extract.ExtractError, match=message):
        extract.read_wells(write_rings(tmp_path, [well]))


def test_missing_ring_table_fails(tmp_path):
    with pytest.raises(extract.ExtractError, match="ring table is missing"):
        extract.read_wells(tmp_path / "none.rings.json")


def test_table_without_wells_reads_empty(tmp_path):
    path = tmp_path / "old.rings.json"
    path.write_text(json.dumps({"cell": "case", "rings": []}))
    assert extract.read_wells(path) == []


# ------------------------------------------------------------------------------
# Drawn iso_ring: kit deck, extraction and junction
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def drawn(tmp_path_factory, root):
    spec = switch.read_spec(root / "design/primitives/iso_ring.toml")
    workdir = tmp_path_factory.mktemp("wells")
    layout, records, drawn_wells = iso_ring.draw(spec, workdir / "devices")
    gds = workdir / "iso_ring.gds"
    layout.write(str(gds))
    table = ring.write_table(gds, "iso_ring", "tests", records, drawn_wells)
    return workdir, gds, table, drawn_wells[0]


def test_well_record_is_the_drawn_nbulay(drawn):
    _, gds, _, well = drawn
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell("iso_ring")
    nbulay = db.Region(top.begin_shapes_rec(layout.layer(*kit.LAYERS["nBuLay"]))).merged()
    assert nbulay.count() == 1
    extent = nbulay.bbox()
    assert (extent.width() * layout.dbu, extent.height() * layout.dbu) == \
        (pytest.approx(well.length), pytest.approx(well.width))
    assert well.spice() == f"XD1 S T VSS isolbox l={well.length:g}u w={well.width:g}u"


def test_kit_deck_sees_the_schematic_isolbox(drawn, root):
    workdir, gds, table, _ = drawn
    failures = wells.check(gds, "iso_ring", table, root / "build/netlist/iso_ring.spice",
                           workdir / "deck")
    assert failures == []


def test_schematic_with_a_wrong_size_fails(drawn, root, tmp_path):
    workdir, gds, table, well = drawn
    text = (root / "build/netlist/iso_ring.spice").read_text()
    wrong = tmp_path / "iso_ring.spice"
    wrong.write_text(text.replace(f"l={well.length:g}u", f"l={well.length + 0.01:g}u"))
    assert any("schematic l" in failure
               for failure in wells.check(gds, "iso_ring", table, wrong, workdir / "deck"))


def test_cli_on_a_missing_schematic(drawn, tmp_path, capsys):
    workdir, gds, table, _ = drawn
    status = wells.main([str(gds), "iso_ring", str(table), str(tmp_path / "none.spice"),
                         "--workdir", str(workdir / "deck")])
    assert status == 2 and "schematic netlist is missing" in capsys.readouterr().err


def test_table_without_wells_fails_the_check(drawn, tmp_path):
    workdir, gds, _, _ = drawn
    with pytest.raises(wells.WellError, match="lists no isolated well"):
        wells.check(gds, "iso_ring", write_rings(tmp_path, []), tmp_path / "x.spice", workdir)


def test_extraction_places_the_isolbox(drawn):
    workdir, gds, table, well = drawn
    out = workdir / "iso_ring.spice"
    spirals, found = extract.extract(gds, "iso_ring", ["D", "G", "S", "T", "VSS"], out,
                                     workdir / "extract", "VSS", table)
    assert not spirals and [item["name"] for item in found] == ["iso"]
    assert well.spice() in out.read_text().splitlines()


def test_extraction_refuses_a_well_without_its_marker(drawn, tmp_path):
    _, gds, table, _ = drawn
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell("iso_ring")
    top.shapes(layout.layer(*kit.LAYERS["Recog.diode"])).clear()
    bare = tmp_path / "bare.gds"
    layout.write(str(bare))
    with pytest.raises(extract.ExtractError, match="no Recog.diode"):
        extract.extract(bare, "iso_ring", ["D", "G", "S", "T", "VSS"], tmp_path / "out.spice",
                        tmp_path / "work", "VSS", table)


def test_extraction_refuses_a_net_that_magic_does_not_name(drawn, tmp_path):
    workdir, gds, table, _ = drawn
    record = json.loads(table.read_text())
    record["wells"][0]["tie"] = "VDD"
    renamed = tmp_path / "renamed.rings.json"
    renamed.write_text(json.dumps(record))
    with pytest.raises(extract.ExtractError, match="Magic names no net VDD for its tie"):
        extract.extract(gds, "iso_ring", ["D", "G", "S", "T", "VSS"], tmp_path / "out.spice",
                        tmp_path / "work", "VSS", renamed)


# ------------------------------------------------------------------------------
# Junction capacitance: the kit's cards by hand against ngspice
# ------------------------------------------------------------------------------
# The current is read in the tie source, so the MOS and wiring capacitance
# of the body node stays out of the figure.

def simulated_cap(tmp_path, what, device, include="", reverse=1.2):
    return junction_ac.capacitance(tmp_path, what, device, include, reverse)["cap"]


def test_hand_value_against_the_bare_model(tmp_path):
    simulated = simulated_cap(tmp_path, "bare", "XD1 s t 0 isolbox l=16.46u w=15.1u")
    assert wells.junction_capacitance(16.46, 15.1, 1.2) == pytest.approx(simulated, rel=0.02)


def test_extracted_cell_carries_the_junction(drawn, tmp_path):
    workdir, gds, table, well = drawn
    out = workdir / "iso_ring_ac.spice"
    extract.extract(gds, "iso_ring", ["D", "G", "S", "T", "VSS"], out, workdir / "extract_ac",
                    "VSS", table)
    device = junction_ac.instance(out, "iso_ring", well.as_dict())
    simulated = simulated_cap(tmp_path, "extracted", device, include=f".include {out}")
    hand = wells.junction_capacitance(well.length, well.width, 1.2)
    assert simulated == pytest.approx(hand, rel=0.10)


def test_swapped_bias_reads_far_off(tmp_path):
    forward = simulated_cap(tmp_path, "forward", "XD1 t s 0 isolbox l=16.46u w=15.1u",
                            reverse=0.5)
    assert not math.isclose(forward, wells.junction_capacitance(16.46, 15.1, 0.5), rel_tol=0.10)


def test_bench_refuses_a_body_inside_the_cell(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt cell D G GC VSS\n.ends cell\n")
    well = dict(WELL, body="mid", tie="D")
    with pytest.raises(wells.WellError, match="mid, the body of well iso, is not a port"):
        junction_ac.instance(netlist, "cell", well)


def test_bench_figures(drawn, capsys):
    workdir, gds, table, _ = drawn
    out = workdir / "iso_ring_bench.spice"
    extract.extract(gds, "iso_ring", ["D", "G", "S", "T", "VSS"], out, workdir / "extract_bench",
                    "VSS", table)
    assert junction_ac.main([str(out), "iso_ring", str(table), "--workdir",
                             str(workdir / "bench")]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert 0.9 < float(printed["ratio"]) < 1.1
    assert float(printed["tie_substrate_ff"]) > 0


def test_forward_bias_is_refused():
    with pytest.raises(wells.WellError, match="forward bias"):
        wells.junction_capacitance(16.46, 15.1, -0.2)


@pytest.mark.parametrize("low, high", [(0.5, 1.2), (0.0, 2.0)])
def test_more_reverse_bias_less_capacitance(low, high):
    assert wells.junction_capacitance(20, 20, low) > wells.junction_capacitance(20, 20, high)


def test_larger_well_more_capacitance():
    assert wells.junction_capacitance(40, 20, 1.2) > wells.junction_capacitance(20, 20, 1.2)


def test_card_without_cj_fails(tmp_path):
    library = tmp_path / "diodes.lib"
    library.write_text(".subckt dpwdnw isosub NWell\n.params\n+aw=(w-2.1u)*(l-2.1u)\n"
                       "+pw=(w+l)*2-8*1.05u\ndinner isosub NWell m\n.ends\n"
                       ".model dincaparea_mod d\n+cjsw=1 mj=0.3 mjsw=0.3 vj=0.7 php=0.7\n")
    with pytest.raises(wells.WellError, match="lacks cj"):
        wells.inner_junction_card(library)


def test_missing_library_fails(tmp_path):
    with pytest.raises(wells.WellError, match="is missing"):
        wells.inner_junction_card(tmp_path / "none.lib")


@pytest.mark.parametrize("expression", ["exp(w)", "w ** 2", "(w-2.1u", "x*2"])
def test_expressions_outside_the_reader_fail(expression):
    with pytest.raises(wells.WellError):
        wells.evaluate(expression, {"w": 1.0})


def test_expression_with_scales():
    assert wells.evaluate("(w+l)*2-8*1.05u", {"w": 3e-6, "l": 3e-6}) == pytest.approx(3.6e-6)
