# ==============================================================================
# test_checks.py   Strap current check on small drawn cases
# ==============================================================================

import json

import klayout.db as db
import pytest

from spokelay import checks, kit


def draw(tmp_path, shapes, name="case"):
    """shapes: (layer, x0, y0, x1, y1) or (layer, points) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, *place in shapes:
        target = cell.shapes(layout.layer(*kit.LAYERS[layer]))
        if len(place) == 1:
            target.insert(db.DPolygon([db.DPoint(x, y) for x, y in place[0]]))
        else:
            target.insert(db.DBox(*place))
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return path


def table(tmp_path, straps, cell="case"):
    path = tmp_path / "straps.json"
    path.write_text(json.dumps({"cell": cell, "straps": straps}))
    return path


def strap(current, layers=("Metal2",), box=(0, 0, 0.5, 5), axis="y", cuts=()):
    """A strap row whose cuts each form one joint over the whole box."""
    joints = [{"name": f"{cut} joint", "cut": cut, "box": list(box), "current_ma": current}
              for cut in cuts]
    return {"name": "s", "layers": list(layers), "axis": axis, "box": list(box),
            "current_ma": current, "cuts": list(cuts), "joints": joints}


def run(tmp_path, shapes, straps):
    return checks.check_straps(draw(tmp_path, shapes), table(tmp_path, straps))


# widths just at and past the rule
def test_wide_metal2_at_its_limit(tmp_path):
    result = run(tmp_path, [("Metal2", 0, 0, 0.5, 5)], [strap(1.0)])
    assert result[0]["ok"] and result[0]["limit_ma"] == pytest.approx(1.0)


def test_wide_metal2_just_past_its_limit(tmp_path):
    assert not run(tmp_path, [("Metal2", 0, 0, 0.5, 5)], [strap(1.01)])[0]["ok"]


def test_stack_adds_layers(tmp_path):
    shapes = [("Metal2", 0.1, 0, 0.4, 5), ("Metal3", 0.1, 0, 0.4, 5)]
    box = (0.1, 0, 0.4, 5)
    assert run(tmp_path, shapes, [strap(1.2, ("Metal2", "Metal3"), box)])[0]["ok"]
    assert not run(tmp_path, shapes, [strap(1.21, ("Metal2", "Metal3"), box)])[0]["ok"]


# a notch sets the width wherever it lies
@pytest.mark.parametrize("notch_y", [(0.0, 1.0), (4.0, 5.0), (2.0, 2.5)])
def test_notch_anywhere_sets_the_width(tmp_path, notch_y):
    low, high = notch_y
    shapes = [("Metal2", 0, 0, 0.5, low), ("Metal2", 0, low, 0.35, high), ("Metal2", 0, high, 0.5, 5)]
    shapes = [s for s in shapes if s[4] > s[2]]
    result = run(tmp_path, shapes, [strap(0.75)])[0]
    assert result["widths"]["Metal2"] == pytest.approx(0.35)
    assert not result["ok"]


def test_unequal_straps_in_both_orders(tmp_path):
    shapes = [("Metal2", 0, 0, 0.5, 5), ("Metal2", 2, 0, 2.4, 5)]
    wide = strap(0.9, box=(0, 0, 0.5, 5))
    narrow = strap(0.9, box=(2, 0, 2.4, 5))
    first = run(tmp_path, shapes, [wide, narrow])
    second = run(tmp_path, shapes, [narrow, wide])
    assert [r["ok"] for r in first] == [True, False]
    assert [r["ok"] for r in second] == [False, True]


def test_gap_reads_zero(tmp_path):
    shapes = [("Metal2", 0, 0, 0.5, 2), ("Metal2", 0, 3, 0.5, 5)]
    result = run(tmp_path, shapes, [strap(0.1)])[0]
    assert result["widths"]["Metal2"] == 0 and not result["ok"]


def test_horizontal_band(tmp_path):
    shapes = [("Metal4", 0, 0, 10, 2.0)]
    assert run(tmp_path, shapes, [strap(4.0, ("Metal4",), (0, 0, 10, 2.0), "x")])[0]["ok"]
    assert not run(tmp_path, shapes, [strap(4.01, ("Metal4",), (0, 0, 10, 2.0), "x")])[0]["ok"]


def test_under_minimum_width_carries_nothing(tmp_path):
    result = run(tmp_path, [("Metal2", 0, 0, 0.15, 5)], [strap(0.1, box=(0, 0, 0.15, 5))])[0]
    assert result["limit_ma"] == 0 and not result["ok"]


# 45 degree notches read at their tip
def notched(depth, low=0.0, high=5.0, width=0.5, middle=2.5):
    """Vertical Metal2 line with a 45 degree notch into its right edge."""
    return [(width, low), (width, middle - depth), (width - depth, middle),
            (width, middle + depth), (width, high), (0.0, high), (0.0, low)]


@pytest.mark.parametrize("middle", [0.6, 2.5, 4.4])
def test_sloped_notch_reads_its_tip(tmp_path, middle):
    result = run(tmp_path, [("Metal2", notched(0.15, middle=middle))], [strap(0.75)])[0]
    assert result["widths"]["Metal2"] == pytest.approx(0.35)
    assert not result["ok"]


def test_sloped_notch_on_a_horizontal_band(tmp_path):
    # 2.0 um Metal4 band notched to 1.94 um carries 3.88 mA
    points = [(0, 0), (10, 0), (10, 2), (5.06, 2), (5, 1.94), (4.94, 2), (0, 2)]
    band = (0, 0, 10, 2)
    assert run(tmp_path, [("Metal4", points)], [strap(3.88, ("Metal4",), band, "x")])[0]["ok"]
    result = run(tmp_path, [("Metal4", points)], [strap(3.89, ("Metal4",), band, "x")])[0]
    assert result["widths"]["Metal4"] == pytest.approx(1.94) and not result["ok"]


def test_notches_from_both_sides_add(tmp_path):
    points = [(0, 0), (0.5, 0), (0.5, 2.4), (0.4, 2.5), (0.5, 2.6), (0.5, 5),
              (0, 5), (0, 2.55), (0.05, 2.5), (0, 2.45)]
    result = run(tmp_path, [("Metal2", points)], [strap(0.7)])[0]
    assert result["widths"]["Metal2"] == pytest.approx(0.35)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_crossing_pieces_read_where_they_cross(tmp_path, order):
    # one line narrows from 1.0 to 0.2 um as the other widens, so the wider
    # of the two is narrowest, 0.6 um, halfway up
    narrowing = [(0, 0), (1.0, 0), (0.2, 5), (0, 5)]
    widening = [(2.0, 0), (2.2, 0), (3.0, 5), (2.0, 5)]
    pieces = [narrowing, widening]
    shapes = [("Metal2", pieces[index]) for index in order]
    result = run(tmp_path, shapes, [strap(1.0, box=(0, 0, 3.0, 5))])[0]
    assert result["widths"]["Metal2"] == pytest.approx(0.6)


# Known limit: lines in parallel are read as the widest alone, so a split
# band fails here although its two lines carry 3.2 mA together.
@pytest.mark.parametrize("lines", [((0, 1.0), (1.4, 2.0)), ((0, 0.6), (1.0, 2.0))])
def test_split_band_reads_its_widest_line(tmp_path, lines):
    shapes = [("Metal4", 0, low, 10, high) for low, high in lines]
    result = run(tmp_path, shapes, [strap(2.5, ("Metal4",), (0, 0, 10, 2.0), "x")])[0]
    assert result["widths"]["Metal4"] == pytest.approx(1.0)
    assert result["limit_ma"] == pytest.approx(2.0) and not result["ok"]


# cut counts
def test_cuts_just_enough_and_one_short(tmp_path):
    shapes = [("Metal1", 0, 0, 0.5, 5), ("Metal2", 0, 0, 0.5, 5)]
    shapes += [("Via1", 0.15, y, 0.34, y + 0.19) for y in (0.5, 1.5, 2.5)]
    assert run(tmp_path, shapes, [strap(1.0, cuts=["Via1"])])[0]["ok"]
    result = run(tmp_path, shapes[:-1], [strap(1.0, cuts=["Via1"])])[0]
    assert result["cuts"]["Via1"] == (2, 3) and not result["ok"]


# joints: cuts inside the joint box and on both metals
def joint(cut, box, current, name="j"):
    return {"name": name, "cut": cut, "box": list(box), "current_ma": current}


def via4_case(count, offset=0.0):
    """Metal4 band under a Metal5 trunk, with count Via4 in a row at the crossing."""
    shapes = [("Metal4", 0, 0, 10, 1), ("Metal5", 4, 0, 5, 1)]
    shapes += [("Via4", 4.05 + offset + 0.3 * k, 0.4, 4.24 + offset + 0.3 * k, 0.59)
               for k in range(count)]
    return shapes


def band_row(current, joints):
    return dict(strap(current, ("Metal4",), (0, 0, 10, 1), "x"), cuts=["Via4"], joints=joints)


def test_joint_just_enough_and_one_short(tmp_path):
    row = band_row(1.2, [joint("Via4", (4, 0, 5, 1), 1.2)])
    assert run(tmp_path, via4_case(3), [row])[0]["ok"]
    result = run(tmp_path, via4_case(2), [row])[0]
    assert result["cuts"]["Via4"] == (2, 3) and not result["ok"]


def test_cuts_outside_the_joint_box_do_not_count(tmp_path):
    # like the body-tap Via4 under a trunk: inside the strap box, off the joint
    shapes = via4_case(2) + [("Via4", 4.4, 0.05, 4.59, 0.24)]
    row = band_row(1.2, [joint("Via4", (4, 0.3, 5, 1), 1.2)])
    result = run(tmp_path, shapes, [row])[0]
    assert result["cuts"]["Via4"] == (2, 3) and not result["ok"]


def test_cut_across_the_joint_edge_does_not_count(tmp_path):
    row = band_row(1.2, [joint("Via4", (4, 0, 5, 1), 1.2)])
    assert run(tmp_path, via4_case(3, offset=-0.1), [row])[0]["cuts"]["Via4"] == (2, 3)


@pytest.mark.parametrize("missing", ["Metal4", "Metal5"])
def test_cut_off_either_metal_does_not_count(tmp_path, missing):
    shapes = [shape for shape in via4_case(3) if shape[0] != missing]
    row = band_row(1.2, [joint("Via4", (4, 0, 5, 1), 1.2)])
    if missing == "Metal4":
        row = dict(row, layers=["Metal5"])
    result = run(tmp_path, shapes, [row])[0]
    assert result["cuts"]["Via4"] == (0, 3) and not result["ok"]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_least_spare_joint_is_reported_in_both_orders(tmp_path, order):
    shapes = via4_case(3) + [("Metal5", 7, 0, 8, 1), ("Via4", 7.05, 0.4, 7.24, 0.59)]
    pair = [joint("Via4", (4, 0, 5, 1), 1.6, "one short"),
            joint("Via4", (7, 0, 8, 1), 1.2, "two short")]
    row = band_row(1.6, [pair[index] for index in order])
    result = run(tmp_path, shapes, [row])[0]
    assert result["cuts"]["Via4"] == (1, 3)
    short = {item["name"]: (item["have"], item["need"]) for item in result["joints"] if not item["ok"]}
    assert short == {"one short": (3, 4), "two short": (1, 3)}


def test_cli_names_the_short_joint(tmp_path, capsys):
    gds = draw(tmp_path, via4_case(2))
    rows = table(tmp_path, [band_row(1.2, [joint("Via4", (4, 0, 5, 1), 1.2, "to the trunk")])])
    assert checks.main([str(gds), str(rows)]) == 1
    assert "  joint to the trunk: Via4 2 of 3" in capsys.readouterr().out


# bad input fails
@pytest.mark.parametrize("change, message", [
    ({"axis": "z"}, "axis"),
    ({"box": [0, 0, 0, 5]}, "box"),
    ({"current_ma": 0}, "current"),
    ({"layers": ["Metal9"]}, "no current rule"),
    ({"cuts": ["Via9"]}, "no current rule"),
])
def test_garbled_strap_rows_fail(tmp_path, change, message):
    row = dict(strap(1.0), **change)
    with pytest.raises(checks.CheckError, match=message):
        checks.check_straps(draw(tmp_path, [("Metal2", 0, 0, 0.5, 5)]), table(tmp_path, [row]))


def test_missing_key_fails(tmp_path):
    row = strap(1.0)
    del row["cuts"]
    with pytest.raises(checks.CheckError, match="no 'cuts'"):
        checks.read_table(table(tmp_path, [row]))


GOOD_JOINT = {"name": "j", "cut": "Via1", "box": [0, 0, 0.5, 5], "current_ma": 1.0}


@pytest.mark.parametrize("change, message", [
    ({"joints": "Via1"}, "joints must be a list"),
    ({"joints": ["Via1"]}, "joint 0 is not a record"),
    ({"joints": [dict(GOOD_JOINT, cut="Via9")]}, "unknown cut layer 'Via9'"),
    ({"joints": [dict(GOOD_JOINT, cut="Cont")], "cuts": ["Cont"]}, "unknown cut layer 'Cont'"),
    ({"joints": [dict(GOOD_JOINT, box=[0, 1, 0.5, 1])]}, "box"),
    ({"joints": [dict(GOOD_JOINT, box=[0, 0, 0.5])]}, "box"),
    ({"joints": [dict(GOOD_JOINT, box=[0, 0, 0.6, 5])]}, "not inside the strap box"),
    ({"joints": [dict(GOOD_JOINT, current_ma=0)]}, "current"),
    ({"joints": [dict(GOOD_JOINT, current_ma="1")]}, "current"),
    ({"joints": []}, r"cuts \['Via1'\] do not match the joints on \[\]"),
    ({"cuts": []}, r"cuts \[\] do not match the joints on \['Via1'\]"),
])
def test_garbled_joints_fail(tmp_path, change, message):
    row = dict(strap(1.0, cuts=["Via1"]), **change)
    with pytest.raises(checks.CheckError, match=message):
        checks.read_table(table(tmp_path, [row]))


@pytest.mark.parametrize("key", ["name", "cut", "box", "current_ma"])
def test_joint_without_a_key_fails(tmp_path, key):
    row = strap(1.0, cuts=["Via1"])
    del row["joints"][0][key]
    with pytest.raises(checks.CheckError, match=f"joint 0 has no '{key}'"):
        checks.read_table(table(tmp_path, [row]))


def test_strap_without_joints_fails(tmp_path):
    row = strap(1.0)
    del row["joints"]
    with pytest.raises(checks.CheckError, match="no 'joints'"):
        checks.read_table(table(tmp_path, [row]))


def test_missing_and_garbled_tables_fail(tmp_path):
    with pytest.raises(checks.CheckError, match="missing"):
        checks.read_table(tmp_path / "none.json")
    bad = tmp_path / "bad.json"
    bad.write_text("{not json")
    with pytest.raises(checks.CheckError, match="not valid JSON"):
        checks.read_table(bad)
    with pytest.raises(checks.CheckError, match="empty"):
        checks.read_table(table(tmp_path, []))


def test_missing_layout_and_cell_fail(tmp_path):
    rows = table(tmp_path, [strap(1.0)])
    with pytest.raises(checks.CheckError, match="layout is missing"):
        checks.check_straps(tmp_path / "none.gds", rows)
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02garbage")
    with pytest.raises(checks.CheckError, match="not a readable layout"):
        checks.check_straps(garbled, rows)
    gds = draw(tmp_path, [("Metal2", 0, 0, 0.5, 5)], name="other")
    with pytest.raises(checks.CheckError, match="no cell .case."):
        checks.check_straps(gds, rows)


def test_cli_exit_codes(tmp_path, capsys):
    gds = draw(tmp_path, [("Metal2", 0, 0, 0.5, 5)])
    assert checks.main([str(gds), str(table(tmp_path, [strap(1.0)]))]) == 0
    assert checks.main([str(gds), str(table(tmp_path, [strap(1.5)]))]) == 1
    assert "FAIL s: 1.00 mA limit for 1.50 mA" in capsys.readouterr().out
    assert checks.main([str(gds), str(tmp_path / "none.json")]) == 2


# ------------------------------------------------------------------------------
# Drawn classe_switch, damaged in a copy
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def built(root):
    gds = root / "build/gds/classe_switch.gds"
    assert gds.is_file(), "build/gds/classe_switch.gds is missing: run 'make build' first"
    rows = json.loads(gds.with_suffix(".straps.json").read_text())
    layout = db.Layout()
    layout.read(str(gds))
    return layout, rows


def flat_copy(built):
    layout, rows = built
    copy = db.Layout()
    copy.dbu = layout.dbu
    flat = copy.create_cell(rows["cell"])
    flat.copy_tree(layout.cell(rows["cell"]))
    flat.flatten(-1, True)
    return copy, flat


def check_copy(built, copy, tmp_path):
    gds = tmp_path / "damaged.gds"
    copy.write(str(gds))
    rows = tmp_path / "damaged.straps.json"
    rows.write_text(json.dumps(built[1]))
    return {result["name"]: result for result in checks.check_straps(gds, rows)}


def record(built, prefix):
    return next(row for row in built[1]["straps"] if row["name"].startswith(prefix))


def keep_cuts(layout, cell, cut, box, count):
    """Leaves count cuts of those inside box (um) and takes out the rest."""
    index = layout.layer(*kit.LAYERS[cut])
    window = db.DBox(*box).to_itype(layout.dbu)
    inside = [shape for shape in cell.shapes(index).each() if shape.bbox().inside(window)]
    assert len(inside) > count
    for shape in inside[count:]:
        cell.shapes(index).erase(shape)


def box_count(layout, cell, cut, box):
    """Cuts of a layer over a whole box, as they were counted per strap box."""
    cuts = db.Region(cell.shapes(layout.layer(*kit.LAYERS[cut]))).merged()
    return (cuts & db.Region(db.DBox(*box).to_itype(layout.dbu))).count()


def trunk_under(built, part, joint_box):
    return next(row for row in built[1]["straps"]
                if row["name"].startswith(f"{part} ") and " trunk " in row["name"]
                and "extension" not in row["name"] and row["box"][0] == joint_box[0])


def failed(results):
    return sorted(name for name, result in results.items() if not result["ok"])


@pytest.mark.parametrize("short", [1, 0])
def test_source_trunk_joint_one_via4_short(built, tmp_path, short):
    band = record(built, "switch source band")
    joint = band["joints"][1]
    need = kit.cuts_for_current("Via4", joint["current_ma"])
    trunk = trunk_under(built, "switch", joint["box"])
    copy, flat = flat_copy(built)
    keep_cuts(copy, flat, "Via4", joint["box"], need - short)

    # body-tap Via4 stay under the trunk, so a count over its box still passes
    joints = [item["box"] for row in built[1]["straps"] if row["name"].startswith("switch source band")
              for item in row["joints"] if item["box"][0] == trunk["box"][0]]
    over_trunk = box_count(copy, flat, "Via4", trunk["box"])
    assert over_trunk > sum(box_count(copy, flat, "Via4", box) for box in joints)
    assert over_trunk >= kit.cuts_for_current("Via4", trunk["current_ma"])

    results = check_copy(built, copy, tmp_path)
    found = {item["name"]: item for item in results[band["name"]]["joints"]}[joint["name"]]
    assert (found["have"], found["need"]) == (need - short, need)
    assert failed(results) == ([band["name"]] if short else [])


def test_source_trunk_left_under_its_current_by_one_via4(built, tmp_path):
    trunk = trunk_under(built, "switch", record(built, "switch source band")["joints"][1]["box"])
    joints = [(row["name"], item) for row in built[1]["straps"]
              if row["name"].startswith("switch source band")
              for item in row["joints"] if item["box"][0] == trunk["box"][0]]
    needs = [kit.cuts_for_current("Via4", item["current_ma"]) for _, item in joints]
    target = kit.cuts_for_current("Via4", trunk["current_ma"]) - 1
    assert sum(needs) > target
    keep = list(needs)
    step = len(keep) - 1
    while sum(keep) > target:
        keep[step] -= 1
        step = step - 1 if step > 0 else len(keep) - 1
    copy, flat = flat_copy(built)
    for (_, item), count in zip(joints, keep):
        keep_cuts(copy, flat, "Via4", item["box"], count)

    # one Via4 under the trunk's current, yet over its box with the body taps
    assert box_count(copy, flat, "Via4", trunk["box"]) > target + 1

    results = check_copy(built, copy, tmp_path)
    short = [name for (name, _), count, need in zip(joints, keep, needs) if count < need]
    assert short and failed(results) == sorted(short)


@pytest.mark.parametrize("left", ["one", "short", "need"])
def test_band_to_trunk_joint_left_with_few_via4(built, tmp_path, left):
    band = record(built, "cascode drain band")
    joint = band["joints"][0]
    need = kit.cuts_for_current("Via4", joint["current_ma"])
    count = {"one": 1, "short": need - 1, "need": need}[left]
    trunk = trunk_under(built, "cascode", joint["box"])
    copy, flat = flat_copy(built)
    keep_cuts(copy, flat, "Via4", joint["box"], count)

    # the trunk's other joints still fill a count over its whole box
    assert box_count(copy, flat, "Via4", trunk["box"]) >= kit.cuts_for_current("Via4", trunk["current_ma"])

    results = check_copy(built, copy, tmp_path)
    assert results[band["name"]]["cuts"]["Via4"] == (count, need)
    assert failed(results) == ([band["name"]] if count < need else [])


def needed_width(layers, current):
    """Least width, in dbu steps, at which a strap's layers carry its current."""
    width = 0.001
    while sum(checks.capacity(layer, width) for layer in layers) < current - 1e-9:
        width = round(width + 0.001, 3)
    return width


def notch_place(built, row):
    """Along-path middle of a notch, clear of the strap's own Via4 joints."""
    rows = built[1]["straps"]
    part = row["name"].split()[0]
    if " trunk " in row["name"]:
        # between two rows of bands
        spans = sorted(tuple(other["box"][1::2]) for other in rows
                       if other["name"].startswith(part) and " band " in other["name"])
        gap = max(zip(spans, spans[1:]), key=lambda pair: pair[1][0] - pair[0][1])
        return (gap[0][1] + gap[1][0]) / 2
    if " band " in row["name"]:
        # between two trunks that the band feeds
        first, second = row["joints"][0]["box"], row["joints"][1]["box"]
        return (first[2] + second[0]) / 2
    # VSS bus between two trunk extensions
    extensions = sorted(other["box"] for other in rows if other["name"].startswith("VSS trunk extension"))
    return (extensions[0][2] + extensions[1][0]) / 2


def cut_notch(layout, cell, row, depth, middle):
    """45 degree notch into the low edge of a strap, on each of its layers."""
    x0, y0, _, _ = row["box"]
    margin = 0.1
    if row["axis"] == "y":
        points = [(x0 - margin, middle - depth - margin), (x0 + depth, middle),
                  (x0 - margin, middle + depth + margin)]
    else:
        points = [(middle - depth - margin, y0 - margin), (middle, y0 + depth),
                  (middle + depth + margin, y0 - margin)]
    notch = db.Region(db.DPolygon([db.DPoint(x, y) for x, y in points]).to_itype(layout.dbu))
    for layer in row["layers"]:
        index = layout.layer(*kit.LAYERS[layer])
        kept = db.Region(cell.shapes(index)) - notch
        cell.shapes(index).clear()
        cell.shapes(index).insert(kept)


@pytest.mark.parametrize("fraction", [0.97, 1.02])
@pytest.mark.parametrize("prefix", ["switch source trunk", "switch drain band", "VSS bus"])
def test_sloped_notch_on_a_drawn_strap(built, tmp_path, prefix, fraction):
    row = record(built, prefix)
    x0, y0, x1, y1 = row["box"]
    drawn = x1 - x0 if row["axis"] == "y" else y1 - y0
    tip = round(fraction * needed_width(row["layers"], row["current_ma"]), 3)
    copy, flat = flat_copy(built)
    cut_notch(copy, flat, row, round(drawn - tip, 3), notch_place(built, row))

    results = check_copy(built, copy, tmp_path)
    for layer in row["layers"]:
        assert results[row["name"]]["widths"][layer] == pytest.approx(tip, abs=0.001)
    assert failed(results) == ([row["name"]] if fraction < 1 else [])
