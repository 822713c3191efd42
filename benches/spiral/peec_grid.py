#!/usr/bin/env python3
# ==============================================================================
# peec_grid.py   Filament computation of a grid of drawn spirals
# ==============================================================================

import argparse
import itertools
import json
import multiprocessing
import os
import sys
import tempfile
import time
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import klayout.db as db  # noqa: E402

from spokelay import filament, greenhouse, spiral  # noqa: E402

FREQUENCIES = (0.0, 2.45e9 / 3, 2.45e9, 4.9e9, 7.35e9)

# w, s, d, turns in um; sizes the generator refuses are left out
SIZES = list(itertools.product((5, 10, 20, 30), (2,), (80, 150, 250), (1, 2, 3))) + [
    (10, 4, 150, 2), (20, 4, 214, 2), (20, 2, 214, 2), (30, 4, 250, 3), (5, 4, 80, 3),
    (15, 3, 120, 2)]


def one(size):
    width, space, inner, turns = size
    layout = db.Layout()
    layout.dbu = 0.001
    try:
        spiral.draw(layout, spiral.SpiralSpec(float(width), float(space), float(inner), turns),
                    "top")
    except spiral.SpiralError as error:
        return {"w": width, "s": space, "d": inner, "n": turns, "refused": str(error)}
    with tempfile.TemporaryDirectory() as workdir:
        path = Path(workdir) / "spiral.gds"
        layout.write(str(path))
        start = time.time()
        results = filament.impedance(filament.from_layout(path, "top"), FREQUENCIES)
        greenhouse_h = greenhouse.inductance(greenhouse.segments(path, "top"))
    return {"w": width, "s": space, "d": inner, "n": turns, "greenhouse_h": greenhouse_h,
            "seconds": round(time.time() - start, 1), "frequency_hz": list(FREQUENCIES),
            "r_ohm": [result.resistance for result in results],
            "l_h": [result.inductance for result in results]}


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("out", help="JSON file of the grid")
    parser.add_argument("--workers", type=int, default=6)
    args = parser.parse_args(argv)
    with multiprocessing.Pool(args.workers) as pool:
        rows = pool.map(one, SIZES)
    spirals = [row for row in rows if "refused" not in row]
    refused = [row for row in rows if "refused" in row]
    table = {"generator": "benches/spiral/peec_grid.py",
             "method": f"spokelay/filament.py, {filament.STRIPS} strips, {filament.LAYERS} layers, "
                       f"pieces of {filament.PIECE:g} um, typical sheets at 27 C",
             "spirals": spirals, "refused": refused}
    Path(args.out).write_text(json.dumps(table, indent=1) + "\n")
    print(f"peec_grid: {len(spirals)} spirals, {len(refused)} sizes refused by the generator")
    return 0


if __name__ == "__main__":
    sys.exit(main())
