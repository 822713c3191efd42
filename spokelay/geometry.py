# ==============================================================================
# geometry.py   Drawing helpers over klayout.db in um
# ==============================================================================

import math

import klayout.db as db

from spokelay import kit


def layer(layout, name):
    number, datatype = kit.LAYERS[name]
    return layout.layer(number, datatype)


def box(cell, layout, name, x0, y0, x1, y1):
    if x1 - x0 <= 0 or y1 - y0 <= 0:
        raise ValueError(f"empty {name} box ({x0}, {y0}, {x1}, {y1})")
    cell.shapes(layer(layout, name)).insert(
        db.DBox(kit.snap(x0), kit.snap(y0), kit.snap(x1), kit.snap(y1)))


def text(cell, layout, name, string, x, y):
    cell.shapes(layer(layout, name)).insert(db.DText(string, kit.snap(x), kit.snap(y)))


def label(cell, layout, metal, string, x, y):
    text(cell, layout, metal + ".text", string, x, y)
    size = 0.1
    cell.shapes(layer(layout, metal + ".pin")).insert(
        db.DBox(kit.snap(x - size), kit.snap(y - size), kit.snap(x + size), kit.snap(y + size)))


def cut_positions(start, stop, size, space, enclosure):
    """Centres of a row of cuts that fit in [start, stop] with an enclosure."""
    grid = kit.GRID
    pitch = round((size + space) / grid)
    low = math.ceil((start + enclosure + size / 2) / grid - 1e-6)
    high = math.floor((stop - enclosure - size / 2) / grid + 1e-6)
    if high < low:
        return []
    count = (high - low) // pitch + 1
    first = low + ((high - low) - (count - 1) * pitch) // 2
    return [round((first + i * pitch) * grid, 6) for i in range(count)]


def cut_array(cell, layout, cut, x0, y0, x1, y1, side=None, axis="x"):
    """Fills a box with cuts of one via layer and returns the count.

    side is a smaller enclosure across a narrow line (x across a vertical
    line, y across a horizontal one); the line ends keep the endcap."""
    rule = kit.VIA_RULES[cut]
    enclosure = max(rule["below"], rule["above"])
    across_x = enclosure if side is None or axis != "x" else side
    across_y = enclosure if side is None or axis != "y" else side
    xs = cut_positions(x0, x1, rule["size"], rule["space"], across_x)
    ys = cut_positions(y0, y1, rule["size"], rule["space"], across_y)
    half = rule["size"] / 2
    for x in xs:
        for y in ys:
            box(cell, layout, cut, x - half, y - half, x + half, y + half)
    return len(xs) * len(ys)


STACK = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]


def via_stack(cell, layout, bottom, top, x0, y0, x1, y1):
    """Metal pads and full cut arrays from one metal up to another."""
    low, high = STACK.index(bottom), STACK.index(top)
    counts = {}
    for index in range(low, high + 1):
        box(cell, layout, STACK[index], x0, y0, x1, y1)
    for index in range(low + 1, high + 1):
        cut = kit.VIA_BELOW[STACK[index]]
        counts[cut] = cut_array(cell, layout, cut, x0, y0, x1, y1)
        if counts[cut] == 0:
            raise ValueError(f"no {cut} fits in ({x0}, {y0}, {x1}, {y1})")
    return counts
