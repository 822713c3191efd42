#!/usr/bin/env python3
# ==============================================================================
# model_table.py   Inductor model figures of the note's spiral sizes
# ==============================================================================

import argparse
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db

from spokelay import correction, filament, files, greenhouse, inductor, kit, spiral

FREQUENCY = inductor.FREQUENCY

KIT_L_NH = 0.033303     # kit PCell estimate for w 2, s 2.1, one turn
KIT_R_OHM = 0.5777


def read_sizes(path):
    rows = files.load_toml(path).get("spiral")
    if not rows:
        raise ValueError(f"{path}: no [[spiral]] entry")
    sizes = []
    for row in rows:
        missing = [key for key in ("name", "about", "width", "space", "inner", "turns")
                   if key not in row]
        if missing:
            raise ValueError(f"{path}: spiral {row.get('name', '?')} lacks {', '.join(missing)}")
        sizes.append(row)
    return sizes


def draw(row, workdir):
    layout = db.Layout()
    layout.dbu = 0.001
    spiral.draw(layout, spiral.SpiralSpec(float(row["width"]), float(row["space"]),
                                          float(row["inner"]), int(row["turns"])), row["name"])
    path = workdir / f"{row['name']}.gds"
    layout.write(str(path))
    return path


KIT_SCRIPT = """\
import pya
layout = pya.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("kit_inductor2")
cell = layout.create_cell("inductor2", "SG13_dev", {{"w": "2u", "s": "2.1u", "d": "15.48u", "nr_r": 1}})
if cell is None:
    raise SystemExit("SG13_dev has no PCell inductor2")
top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans()))
layout.flatten(top.cell_index(), -1, True)
layout.write("{gds}")
"""


def kit_pcell(workdir):
    """The kit's smallest inductor2, drawn by its own PCell in klayout -zz."""
    if shutil.which("klayout") is None:
        raise RuntimeError("klayout is not on PATH")
    gds = (workdir / "kit_inductor2.gds").resolve()
    script = workdir / "kit_inductor2.py"
    script.write_text(KIT_SCRIPT.format(gds=gds))
    env = dict(os.environ, KLAYOUT_PATH=str(kit.pdk_root() / "libs.tech/klayout"))
    env.setdefault("HOME", str(workdir.resolve()))
    result = subprocess.run(["klayout", "-zz", "-r", str(script)], env=env, capture_output=True,
                            text=True, timeout=300)
    if result.returncode != 0 or not gds.is_file():
        raise RuntimeError(f"the kit's PCell run failed: {result.stderr.strip()}")
    return gds


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("sizes")
    parser.add_argument("--workdir", default="build/spiral_table")
    args = parser.parse_args(argv)
    workdir = Path(args.workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    try:
        sizes = read_sizes(args.sizes)
    except ValueError as error:
        print(f"model_table: {error}", file=sys.stderr)
        return 1

    piece = files.load_json(Path(__file__).with_name("peec_grid_converged.json"))["piece_excess"]
    rows = []
    for row in sizes:
        path = draw(row, workdir)
        measured = inductor.measure(path, row["name"])
        partial = greenhouse.inductance(greenhouse.segments(path, row["name"]))
        figures = {corner: inductor.from_measured(measured, l_dc=partial, **values).figures()
                   for corner, values in inductor.CORNERS.items()}
        outer = inductor.outer_diameter(measured.width, measured.space, measured.inner,
                                        measured.turns)
        wheeler = inductor.wheeler("octagon", measured.turns, measured.inner, outer)
        sheet = inductor.current_sheet(measured.turns, measured.inner, measured.width,
                                       measured.space)
        field = filament.impedance(filament.from_layout(path, row["name"]), (0.0, FREQUENCY))
        model = inductor.from_measured(measured, l_dc=partial).series(FREQUENCY, crossing=False)

        # the grid's setting carried to converged cross-sections and pieces
        (_, _), (r_factor, l_factor) = correction.factors(
            measured.width, measured.space, measured.turns, (0.0, FREQUENCY))
        r_dc = field[0].resistance
        converged = (r_dc + (field[1].resistance * r_factor - r_dc) * piece,
                     field[1].inductance * l_factor)
        rows.append((row, figures, wheeler, sheet, partial, field, model, converged))

    print("Corner figures at 2.45 GHz, LA driven, LB and substrate grounded, with the drawn")
    print("path's DC inductance as the extraction gives it")
    print(f"{'spiral':<13} {'corner':<8} {'L nH':>7} {'R ohm':>7} {'Rdc ohm':>8} {'Q':>6} "
          f"{'Cox fF':>7}")
    for row, figures, *_ in rows:
        for corner, result in figures.items():
            print(f"{row['name']:<13} {corner:<8} {result['l_nh']:7.3f} {result['r_ohm']:7.3f} "
                  f"{result['r_dc_ohm']:8.3f} {result['q']:6.2f} {result['c_oxide_ff']:7.1f}")

    print()
    print("DC inductance in nH at tt: Wheeler, fitted current sheet, Greenhouse sum, filaments")
    print(f"{'spiral':<13} {'Wheeler':>8} {'sheet':>8} {'Greenhouse':>11} {'filament':>9}")
    for row, _, wheeler, sheet, partial, field, _, _ in rows:
        print(f"{row['name']:<13} {wheeler * 1e9:8.4f} {sheet * 1e9:8.4f} {partial * 1e9:11.4f} "
              f"{field[0].inductance * 1e9:9.4f}")

    print()
    print("Series branch at 2.45 GHz and tt, no crossing capacitance: model against filaments,")
    print("at the grid's setting (8 x 3, 10 um) and carried to converged sections")
    print(f"{'spiral':<13} {'L model':>8} {'L field':>8} {'L conv':>8} {'R model':>8} "
          f"{'R field':>8} {'R conv':>8}")
    for row, _, _, _, _, field, model, converged in rows:
        omega = 2 * math.pi * FREQUENCY
        print(f"{row['name']:<13} {model.imag / omega * 1e9:8.4f} "
              f"{field[1].inductance * 1e9:8.4f} {converged[1] * 1e9:8.4f} {model.real:8.4f} "
              f"{field[1].resistance:8.4f} {converged[0]:8.4f}")
    print()
    print(f"kit PCell estimate for w 2, s 2.1, one turn: {KIT_L_NH:.4f} nH, {KIT_R_OHM:.4f} ohm")
    gds = kit_pcell(workdir)
    partial = greenhouse.inductance(greenhouse.segments(gds, "kit_inductor2")) * 1e9
    layout, cell = inductor.read(gds, "kit_inductor2")
    marker = db.Region(cell.begin_shapes_rec(layout.layer(*kit.LAYERS["IND"])))
    metal = db.Region(cell.begin_shapes_rec(layout.layer(*kit.LAYERS["TopMetal2"]))) & marker
    squares = metal.area() * layout.dbu ** 2 / 2.0 ** 2
    print(f"kit PCell as drawn: Greenhouse {partial:.4f} nH, "
          f"TopMetal2 inside IND {squares:.1f} squares, {squares * 0.011:.4f} ohm at 11 mohm/sq")
    return 0


if __name__ == "__main__":
    sys.exit(main())
