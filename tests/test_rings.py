# ==============================================================================
# test_rings.py   Isolated guard ring and the ring continuity check
# ==============================================================================

import json

import klayout.db as db
import pytest

from spokelay import checks, kit, ring

GUARDS = (0.0, 0.0, 10.0, 6.0)


def layer(layout, name):
    return layout.layer(*kit.LAYERS[name])


def build(tmp_path):
    """Isolated and substrate rings around a dummy device Activ."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    top.shapes(layer(layout, "Activ")).insert(db.DBox(*GUARDS))
    iso = ring.isolated(layout, top, GUARDS, body="B", tie="T")
    outer = ring.substrate(layout, top, iso.nwell, GUARDS)
    return layout, top, iso, iso.records + [outer]


def write(tmp_path, layout, records, name="top"):
    gds = tmp_path / "ring.gds"
    layout.write(str(gds))
    table = ring.write_table(gds, name, "tests/test_rings.py", records)
    return gds, table


def failures(tmp_path, layout, records):
    gds, table = write(tmp_path, layout, records)
    return {result["name"]: result["failures"] for result in checks.check_rings(gds, table)}


def cut(layout, top, name, box):
    index = layer(layout, name)
    shapes = db.Region(top.shapes(index))
    slot = db.Region(db.DBox(*box).to_itype(layout.dbu))
    kept = shapes.not_interacting(slot) if name == "Cont" else shapes - slot
    top.shapes(index).clear()
    top.shapes(index).insert(kept)


def slit(record, step=kit.GRID):
    """A box one grid step tall across the right side of a ring's band."""
    x0, y0, x1, y1 = record.outer
    middle = round((y0 + y1) / 2, 3)
    return (x1 - record.width - 0.5, middle, x1 + 0.5, middle + step)


# ------------------------------------------------------------------------------
# Drawn rings
# ------------------------------------------------------------------------------

def test_closed_rings_pass(tmp_path):
    layout, _, _, records = build(tmp_path)
    assert all(not found for found in failures(tmp_path, layout, records).values())


def test_rings_keep_the_isolation_rules(tmp_path):
    layout, top, iso, _ = build(tmp_path)
    nbulay = db.Region(top.shapes(layer(layout, "nBuLay"))).merged()
    nwell = db.Region(top.shapes(layer(layout, "NWell"))).merged()
    activ = db.Region(top.shapes(layer(layout, "Activ"))).merged()
    iso_activ = (activ & nbulay) - nwell
    # nmosi.b, nmosi.c and nmosi.d of the SG13G2 Layout Rules, section 6.5
    assert (iso_activ.sized(1240) - nbulay).is_empty()
    assert nwell.separation_check(iso_activ, 390).is_empty()
    assert (nwell & nbulay).width_check(620).is_empty()
    # NW.e1: the tie sits 0.62 um or more inside its NWell
    tie = activ & nwell
    assert (tie.sized(620) - nwell).is_empty()


@pytest.mark.parametrize("bad", [(0.0, 0.0, 10.0), (5.0, 0.0, 5.0, 6.0), (0.0, 6.0, 10.0, 0.0),
                                 ("0", 0.0, 10.0, 6.0)])
def test_garbled_devices_box(tmp_path, bad):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    with pytest.raises(ring.RingError):
        ring.isolated(layout, top, bad, body="B", tie="T")


# ------------------------------------------------------------------------------
# Gaps of one grid step
# ------------------------------------------------------------------------------

CASES = [(0, "Activ"), (0, "pSD"), (0, "Metal1"), (1, "NWell"), (2, "Activ"), (2, "Metal1"),
         (3, "Activ"), (3, "pSD"), (3, "Metal1")]


@pytest.mark.parametrize("index, name", CASES)
def test_one_grid_step_gap_fails(tmp_path, index, name):
    layout, top, _, records = build(tmp_path)
    cut(layout, top, name, slit(records[index]))
    found = failures(tmp_path, layout, records)[records[index].name]
    assert [layer_name for layer_name, _ in found] == [name]
    assert "gap at" in found[0][1]


def test_nbulay_hole_of_one_grid_step_fails(tmp_path):
    layout, top, _, records = build(tmp_path)
    cut(layout, top, "nBuLay", (5.0, 3.0, 5.0 + kit.GRID, 3.0 + kit.GRID))
    found = failures(tmp_path, layout, records)[records[1].name]
    assert found[0][0] == "nBuLay" and "does not cover" in found[0][1]


# The NWell ring's outer box is (-4, -4, 14, 10) and its inner edge at x 12.
# The holes are 1 x 1 um, inside the ring beside the body tap, or outside the
# outer edge in a plate grown 2 um past it.
@pytest.mark.parametrize("hole, fails", [
    ((10.5, 2.0, 11.5, 3.0), True),
    ((14.0 - kit.GRID, 2.0, 15.0 - kit.GRID, 3.0), True),
    ((14.0, 2.0, 15.0, 3.0), False),
])
def test_nbulay_hole_between_ring_and_guarded_box(tmp_path, hole, fails):
    layout, top, iso, records = build(tmp_path)
    assert iso.nwell == (-4.0, -4.0, 14.0, 10.0)
    x0, y0, x1, y1 = iso.nwell
    top.shapes(layer(layout, "nBuLay")).insert(db.DBox(x0 - 2, y0 - 2, x1 + 2, y1 + 2))
    cut(layout, top, "nBuLay", hole)
    found = failures(tmp_path, layout, records)[records[1].name]
    assert [name for name, _ in found] == (["nBuLay"] if fails else [])
    if fails:
        place = (hole[0], hole[1], min(hole[2], x1), hole[3])
        assert found[0][1] == "does not cover ({:.3f}, {:.3f}, {:.3f}, {:.3f}) um".format(*place)


def side_cuts(layout, top, record):
    """Contacts of the right side of a tap ring, bottom to top, in um."""
    x0, y0, x1, y1 = record.outer
    window = db.Region(db.DBox(x1 - record.width, y0, x1, y1).to_itype(layout.dbu))
    cuts = db.Region(top.shapes(layer(layout, "Cont"))) & window
    return sorted(piece.bbox().to_dtype(layout.dbu) for piece in cuts.each())


def remove_cuts(layout, top, record, count):
    """Takes count neighbouring contacts out of the middle of the right side."""
    cuts = side_cuts(layout, top, record)
    first = len(cuts) // 2 - count // 2
    for box in cuts[first:first + count]:
        cut(layout, top, "Cont", (box.left, box.bottom, box.right, box.top))
    return largest_cut_gap(layout, top, record)


def largest_cut_gap(layout, top, record):
    cuts = side_cuts(layout, top, record)
    return max(b.bottom - a.top for a, b in zip(cuts, cuts[1:]))


def test_contact_gap_just_past_the_limit_fails(tmp_path):
    layout, top, _, records = build(tmp_path)
    # three cuts out: 0.20 + 3 * 0.36 = 1.28 um edge to edge
    assert remove_cuts(layout, top, records[0], 3) == pytest.approx(1.28)
    found = failures(tmp_path, layout, records)[records[0].name]
    assert [name for name, _ in found] == ["Cont"]


def test_contact_gap_within_the_limit_passes(tmp_path):
    layout, top, _, records = build(tmp_path)
    # two cuts out: 0.20 + 2 * 0.36 = 0.92 um edge to edge
    assert remove_cuts(layout, top, records[0], 2) == pytest.approx(0.92)
    assert not failures(tmp_path, layout, records)[records[0].name]


@pytest.mark.parametrize("order", [(1.0, 0.2), (0.2, 1.0)])
def test_two_gaps_are_both_reported_in_either_order(tmp_path, order):
    layout, top, _, records = build(tmp_path)
    record = records[0]
    x0, y0, x1, y1 = record.outer
    for offset, length in zip((1.5, 4.5), order):
        cut(layout, top, "Metal1", (x1 - record.width - 0.5, y0 + offset, x1 + 0.5,
                                    y0 + offset + length))
    found = failures(tmp_path, layout, records)[record.name]
    assert len(found) == 2 and all(name == "Metal1" for name, _ in found)


# ------------------------------------------------------------------------------
# Enclosure, missing and garbled inputs
# ------------------------------------------------------------------------------

def test_ring_that_misses_its_device_fails(tmp_path):
    layout, _, _, records = build(tmp_path)
    record = records[0]
    record.guards = (GUARDS[0], GUARDS[1], GUARDS[2] + 3.0, GUARDS[3])
    found = failures(tmp_path, layout, records)[record.name]
    assert found and found[0][0] == "" and "does not enclose" in found[0][1]


def test_missing_layer_fails(tmp_path):
    layout, top, _, records = build(tmp_path)
    top.shapes(layer(layout, "pSD")).clear()
    found = failures(tmp_path, layout, records)[records[0].name]
    assert ("pSD", "layer is missing") in found


def test_missing_table_and_layout(tmp_path):
    layout, _, _, records = build(tmp_path)
    gds, table = write(tmp_path, layout, records)
    with pytest.raises(checks.CheckError, match="ring table is missing"):
        checks.check_rings(gds, tmp_path / "none.json")
    with pytest.raises(checks.CheckError, match="layout is missing"):
        checks.check_rings(tmp_path / "none.gds", table)


def test_missing_cell(tmp_path):
    layout, _, _, records = build(tmp_path)
    gds, table = write(tmp_path, layout, records, name="other")
    with pytest.raises(checks.CheckError, match="no cell"):
        checks.check_rings(gds, table)


@pytest.mark.parametrize("change, message", [
    (lambda t: t.pop("rings"), "needs 'cell' and 'rings'"),
    (lambda t: t.update(rings=[]), "ring list is empty"),
    (lambda t: t["rings"][0].pop("guards"), "no 'guards'"),
    (lambda t: t["rings"][0].update(layers=["Metal9"]), "layers"),
    (lambda t: t["rings"][0].update(outer=[0, 0, 1]), "outer"),
    (lambda t: t["rings"][0].update(guards=[5, 0, 1, 1]), "guards"),
    (lambda t: t["rings"][0].update(width=100.0), "does not fit"),
    (lambda t: t["rings"][0].update(width=0.2), "no core"),
])
def test_garbled_table(tmp_path, change, message):
    layout, _, _, records = build(tmp_path)
    gds, table = write(tmp_path, layout, records)
    content = json.loads(table.read_text())
    change(content)
    table.write_text(json.dumps(content))
    with pytest.raises(checks.CheckError, match=message):
        checks.check_rings(gds, table)


def test_table_not_json(tmp_path):
    layout, _, _, records = build(tmp_path)
    gds, table = write(tmp_path, layout, records)
    table.write_text("{rings")
    with pytest.raises(checks.CheckError, match="not valid JSON"):
        checks.check_rings(gds, table)


def test_cli_exit_codes(tmp_path, capsys):
    layout, top, _, records = build(tmp_path)
    gds, table = write(tmp_path, layout, records)
    assert checks.main(["--rings", str(gds), str(table)]) == 0
    cut(layout, top, "Metal1", slit(records[0]))
    gds, table = write(tmp_path, layout, records)
    assert checks.main(["--rings", str(gds), str(table)]) == 1
    assert "FAIL ring iso body tap Metal1: gap at" in capsys.readouterr().out
    assert checks.main(["--rings", str(gds), str(tmp_path / "none.json")]) == 2
