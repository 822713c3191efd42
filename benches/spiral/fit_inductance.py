#!/usr/bin/env python3
# ==============================================================================
# fit_inductance.py   Current-sheet coefficients fitted to Greenhouse sums
# ==============================================================================

import argparse
import itertools
import sys
import tempfile
from pathlib import Path

import klayout.db as db
import numpy as np
from scipy.optimize import least_squares

from spokelay import greenhouse, inductor, spiral

WIDTHS = (4, 8, 12, 20, 30)         # um
SPACES = (2, 3, 5)
INNERS = (40, 60, 100, 150, 214, 300)
TURNS = (1, 2, 3, 4)
FIT_WIDTH = 8.0                     # fitted from this track width up
FIT_INNER = 60.0                    # and this inner diameter up


def grid(workdir):
    """Greenhouse sum of every drawable spiral of the grid, in H."""
    rows = []
    for width, space, inner, turns in itertools.product(WIDTHS, SPACES, INNERS, TURNS):
        layout = db.Layout()
        layout.dbu = 0.001
        try:
            spiral.draw(layout, spiral.SpiralSpec(float(width), float(space), float(inner),
                                                  turns), "top")
        except spiral.SpiralError:
            continue
        path = Path(workdir) / "spiral.gds"
        layout.write(str(path))
        value = greenhouse.inductance(greenhouse.segments(path, "top"))
        rows.append((width, space, inner, turns, value))
    return np.array(rows, dtype=float)


def fit(rows):
    width, space, inner, turns, target = rows.T
    keep = (width >= FIT_WIDTH) & (inner >= FIT_INNER)

    def error(coefficients):
        model = np.array([inductor.current_sheet(int(n), d, w, s, coefficients)
                          for w, s, d, n in zip(width, space, inner, turns)])
        return model / target - 1

    result = least_squares(lambda c: error(c)[keep], inductor.CURRENT_SHEET_PAPER)
    return result.x, error(result.x), keep


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.parse_args(argv)
    with tempfile.TemporaryDirectory() as workdir:
        rows = grid(workdir)
    coefficients, error, keep = fit(rows)
    print(f"spirals = {len(rows)}")
    print(f"fitted = {int(keep.sum())}")
    print("coefficients = " + ", ".join(f"{value:.4f}" for value in coefficients))
    print(f"fit_max_pct = {100 * abs(error[keep]).max():.2f}")
    print(f"fit_rms_pct = {100 * np.sqrt((error[keep] ** 2).mean()):.2f}")
    print(f"all_max_pct = {100 * abs(error).max():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
