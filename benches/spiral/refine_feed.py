#!/usr/bin/env python3
# ==============================================================================
# refine_feed.py   Filament refinement study of the review's DC feed
# ==============================================================================

import argparse
import json
import sys
import tempfile
import time
from pathlib import Path

from spokelay import files, filament, spiral

ROOT = Path(__file__).resolve().parents[2]
FIXTURE = ROOT / "tests/fixtures/feed_spiral_field.toml"
CELL = "spiral_feed"
FREQUENCIES = (0.0, 2.45e9)
GRADED = 0.8

# strips, layers, piece in um, grading; the first is the grid's own setting
SETTINGS = [
    (8, 3, 10.0, 0.0),
    (8, 3, 10.0, GRADED),
    (16, 3, 10.0, GRADED),
    (8, 6, 10.0, GRADED),
    (8, 3, 5.0, GRADED),
    (8, 9, 10.0, GRADED),
    (32, 3, 10.0, GRADED),
    (8, 3, 2.5, GRADED),
    (16, 6, 10.0, GRADED),
    (16, 3, 5.0, GRADED),
    (8, 6, 5.0, GRADED),
    (48, 3, 10.0, GRADED),
]
BASE = (8, 3, 10.0, GRADED)
AXES = {"strips": [(8, 3, 10.0, GRADED), (16, 3, 10.0, GRADED), (32, 3, 10.0, GRADED),
                   (48, 3, 10.0, GRADED)],
        "layers": [(8, 3, 10.0, GRADED), (8, 6, 10.0, GRADED), (8, 9, 10.0, GRADED)],
        "piece": [(8, 3, 10.0, GRADED), (8, 3, 5.0, GRADED), (8, 3, 2.5, GRADED)]}
STEP = {"strips": lambda key: 1.0 / key[0], "layers": lambda key: 1.0 / key[1],
        "piece": lambda key: key[2]}


class StudyError(ValueError):
    pass


def key_of(row):
    return (row["strips"], row["layers"], row["piece_um"], row["grading"])


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def draw_feed(path):
    sizes = files.load_toml(FIXTURE)["spiral"]
    spec = spiral.SpiralSpec(sizes["width"], sizes["space"], sizes["inner"], sizes["turns"])
    layout, _ = spiral.draw_alone(spec, CELL)
    layout.write(str(path))


def run(gds, setting):
    strips, layers, piece, grading = setting
    began = time.perf_counter()
    network = filament.from_layout(gds, CELL, strips, layers, piece, grading=grading)
    results = filament.impedance(network, FREQUENCIES)
    return {"strips": strips, "layers": layers, "piece_um": piece, "grading": grading,
            "filaments": network.size, "frequency_hz": list(FREQUENCIES),
            "l_nh": [result.inductance * 1e9 for result in results],
            "r_ohm": [result.resistance for result in results],
            "seconds": round(time.perf_counter() - began, 1)}


# ------------------------------------------------------------------------------
# Extrapolation
# ------------------------------------------------------------------------------

def richardson(steps, values):
    """Limit of values at step 0 from the three finest points, v = v0 + a h^p.

    Returns the limit and the order p. Steps may be unevenly spaced. Values
    that turn back, or that give an order outside 0.5 to 4, are refused,
    since no limit can be read from them."""
    if len(steps) != len(values) or len(steps) < 3:
        raise StudyError("three points or more are needed")
    order = sorted(range(len(steps)), key=lambda i: steps[i], reverse=True)[-3:]
    (h1, v1), (h2, v2), (h3, v3) = [(steps[i], values[i]) for i in order]
    if not h1 > h2 > h3 > 0:
        raise StudyError(f"steps {steps} are not distinct and positive")
    d1, d2 = v2 - v1, v3 - v2
    if d1 == 0 and d2 == 0:
        return v3, float("nan")
    if d1 * d2 <= 0:
        raise StudyError(f"values {values} do not converge monotonically")

    # p from (h1^p - h2^p) / (h2^p - h3^p) = d1 / d2, by bisection
    def gap(p):
        return (h1 ** p - h2 ** p) / (h2 ** p - h3 ** p) - d1 / d2

    low, high = 0.5, 4.0
    if gap(low) * gap(high) > 0:
        raise StudyError(f"values {values} give an order outside {low} to {high}")
    for _ in range(200):
        middle = (low + high) / 2
        if gap(low) * gap(middle) <= 0:
            high = middle
        else:
            low = middle
    p = (low + high) / 2
    a = d2 / (h3 ** p - h2 ** p)
    return v3 - a * h3 ** p, p


def extrapolate(rows):
    """Limit per axis and the sum of the axis corrections on the base."""
    table = {key_of(row): row for row in rows}
    if BASE not in table:
        raise StudyError(f"the base setting {BASE} was not run")
    figures = {}
    for figure in ("l_nh", "r_ohm"):
        for index, frequency in enumerate(FREQUENCIES):
            name = f"{figure}@{frequency:g}"
            base = table[BASE][figure][index]
            axes = {}
            for axis, keys in AXES.items():
                found = [key for key in keys if key in table]
                if len(found) < 3:
                    raise StudyError(f"axis {axis} has {len(found)} runs, needs 3")
                values = [table[key][figure][index] for key in found]
                finest = values[-1]

                # an axis with no readable order (it turns back, or its
                # steps do not shrink as a power) keeps its finest run,
                # within its last change
                try:
                    limit, order = richardson([STEP[axis](key) for key in found], values)
                    band = abs(limit - finest)
                except StudyError as error:
                    if "monotonically" not in str(error) and "order outside" not in str(error):
                        raise
                    limit, order, band = finest, None, abs(values[-1] - values[-2])
                axes[axis] = {"limit": limit, "order": order, "finest": finest, "band": band}
            total = base + sum(axis["limit"] - base for axis in axes.values())
            band = sum(axis["band"] for axis in axes.values())
            figures[name] = {"base": base, "axes": axes, "limit": total, "band": band}
    return figures


def additivity(rows):
    """Cross runs against the sum of single-axis changes from the base."""
    table = {key_of(row): row for row in rows}
    checks = []
    for key in table:
        strips, layers, piece, grading = key
        moved = [strips != BASE[0], layers != BASE[1], piece != BASE[2]]
        if sum(moved) < 2 or grading != BASE[3]:
            continue
        singles = [(strips, BASE[1], BASE[2], grading), (BASE[0], layers, BASE[2], grading),
                   (BASE[0], BASE[1], piece, grading)]
        singles = [single for single, flag in zip(singles, moved) if flag]
        if not all(single in table for single in singles):
            continue
        for figure in ("l_nh", "r_ohm"):
            for index, frequency in enumerate(FREQUENCIES):
                base = table[BASE][figure][index]
                summed = base + sum(table[single][figure][index] - base for single in singles)
                found = table[key][figure][index]
                checks.append({"setting": list(key), "figure": f"{figure}@{frequency:g}",
                               "run": found, "summed": summed, "error": found / summed - 1})
    return checks


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def report(rows, review):
    print(f"{'strips':>6} {'layers':>6} {'piece':>6} {'grade':>5} {'filaments':>9} "
          f"{'L0 nH':>8} {'R0 ohm':>8} {'L nH':>8} {'R ohm':>8} {'s':>7}")
    for row in rows:
        print(f"{row['strips']:>6} {row['layers']:>6} {row['piece_um']:>6.1f} "
              f"{row['grading']:>5.2f} {row['filaments']:>9} {row['l_nh'][0]:>8.4f} "
              f"{row['r_ohm'][0]:>8.4f} {row['l_nh'][1]:>8.4f} {row['r_ohm'][1]:>8.4f} "
              f"{row['seconds']:>7.1f}")
    try:
        figures = extrapolate(rows)
    except StudyError as error:
        print(f"extrapolated: not read ({error})")
        return None
    for name, values in figures.items():
        orders = " ".join(
            f"{axis} {value['limit']:.4f} "
            + (f"(p {value['order']:.2f})" if value["order"] is not None else "(finest)")
            for axis, value in values["axes"].items())
        print(f"{name:<14} base {values['base']:.4f} limit {values['limit']:.4f} "
              f"+- {values['band']:.4f}  {orders}")
    for check in additivity(rows):
        print(f"additivity {check['setting']} {check['figure']:<14} run {check['run']:.4f} "
              f"summed {check['summed']:.4f} ({100 * check['error']:+.2f} %)")
    rf = review["rf"]
    limit_l, limit_r = figures["l_nh@2.45e+09"]["limit"], figures["r_ohm@2.45e+09"]["limit"]
    print(f"review at 2.45 GHz: L {rf['l_nh']:.3f} nH ({100 * (rf['l_nh'] / limit_l - 1):+.1f} % "
          f"from the limit), R {rf['r_ohm']:.3f} ohm ({100 * (rf['r_ohm'] / limit_r - 1):+.1f} %)")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="filament refinement of the DC feed")
    parser.add_argument("out", help="JSON file of the runs, extended run by run")
    parser.add_argument("--report", action="store_true", help="print the table of out only")
    args = parser.parse_args(argv)
    out = Path(args.out)
    rows = json.loads(out.read_text())["runs"] if out.exists() else []
    review = files.load_toml(FIXTURE)
    if not args.report:
        done = {key_of(row) for row in rows}
        with tempfile.TemporaryDirectory() as workdir:
            gds = Path(workdir) / "spiral_feed.gds"
            draw_feed(gds)
            for setting in SETTINGS:
                if setting in done:
                    continue
                rows.append(run(gds, setting))
                out.write_text(json.dumps({"generator": "benches/spiral/refine_feed.py",
                                           "runs": rows}, indent=1) + "\n")
                print(f"refine: {setting} done in {rows[-1]['seconds']} s", flush=True)
    figures = report(rows, review)
    if figures is not None and not args.report:
        data = json.loads(out.read_text())
        data["extrapolated"] = figures
        data["additivity"] = additivity(rows)
        out.write_text(json.dumps(data, indent=1) + "\n")
    return 0 if figures is not None else 1


if __name__ == "__main__":
    sys.exit(main())
