# ==============================================================================
# spiral_cases.py   Hand-drawn spiral pieces for the spiral tests
# ==============================================================================

import klayout.db as db

from spokelay import kit


def draw_case(tmp_path, tm2=(), tm1=(), vias=(), pins=(), marker=None, name="case"):
    """Boxes in um; pins are (name, x, y) with a 2 x 1 um pin box about the
    label; no IND marker where marker is None."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for key, boxes in (("TopMetal2", tm2), ("TopMetal1", tm1), ("TopVia2", vias)):
        region = db.Region()
        for box in boxes:
            region.insert(db.DBox(*box).to_itype(layout.dbu))
        cell.shapes(layout.layer(*kit.LAYERS[key])).insert(region.merged())
    if marker:
        cell.shapes(layout.layer(*kit.LAYERS["IND"])).insert(db.DBox(*marker))
    for label, x, y in pins:
        cell.shapes(layout.layer(*kit.LAYERS["IND.pin"])).insert(
            db.DBox(x - 1, y - 0.5, x + 1, y + 0.5))
        cell.shapes(layout.layer(*kit.LAYERS["IND.text"])).insert(db.DText(label, x, y))
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return path
