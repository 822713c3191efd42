#!/usr/bin/env python3
# ==============================================================================
# correct_grid.py   Filament grid carried to converged cross-sections
# ==============================================================================

import argparse
import json
import sys
from pathlib import Path

from spokelay import correction, files
from spokelay.correction import FINE_SETTING, GRID_SETTING, LENGTH, CorrectionError

LADDER = [(8, 3, 0.0), (8, 3, 0.8), (16, 3, 0.8), (8, 6, 0.8), (16, 6, 0.8), (32, 6, 0.8),
          (48, 9, 0.8), (64, 12, 0.8)]


# ------------------------------------------------------------------------------
# Grid
# ------------------------------------------------------------------------------

def corrected(rows, piece_excess=1.0):
    """Grid rows with R and L carried to the fine cross-section.

    piece_excess multiplies the rise of R above its DC value, for the
    refinement along the path that the straight sections cannot show."""
    out = []
    for row in rows:
        frequencies = row["frequency_hz"]
        if frequencies[0] != 0.0:
            raise CorrectionError(f"spiral w {row['w']} d {row['d']}: the first frequency is not DC")
        scale = correction.factors(row["w"], row["s"], row["n"], frequencies)
        made = dict(row)
        section = [r * k_r for r, (k_r, _) in zip(row["r_ohm"], scale)]
        made["r_ohm"] = [section[0] + (r - section[0]) * piece_excess for r in section]
        made["l_h"] = [l_h * k_l for l_h, (_, k_l) in zip(row["l_h"], scale)]
        made["r_factor"] = [k_r for k_r, _ in scale]
        made["l_factor"] = [k_l for _, k_l in scale]
        out.append(made)
    return out


def ladder(width, space, tracks, frequency):
    """Section R and L at each setting of the ladder, for the convergence table."""
    print(f"section w {width:g} s {space:g} tracks {tracks}, {LENGTH:g} um, "
          f"{frequency / 1e9:g} GHz")
    for setting in LADDER:
        (r_dc, _), (r_f, l_f) = correction.section_impedance(width, space, tracks, setting,
                                                             [0.0, frequency])
        print(f"strips {setting[0]:>3} layers {setting[1]:>3} grading {setting[2]:.1f}  "
              f"r_dc_ohm {r_dc:.5f}  r_ohm {r_f:.5f}  l_nh {l_f * 1e9:.5f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="filament grid carried to fine cross-sections")
    parser.add_argument("grid", nargs="?", help="JSON of benches/spiral/peec_grid.py")
    parser.add_argument("out", nargs="?", help="JSON of the corrected grid")
    parser.add_argument("--piece-excess", type=float, default=1.0,
                        help="factor on the rise of R above DC, for the pieces")
    parser.add_argument("--ladder", nargs=3, type=float, metavar=("W", "S", "TRACKS"),
                        help="print the section at every setting of the ladder only")
    args = parser.parse_args(argv)
    if args.ladder:
        width, space, tracks = args.ladder
        ladder(width, space, int(tracks), 2.45e9)
        return 0
    if not (args.grid and args.out):
        parser.error("give the grid and the output, or --ladder")
    data = files.load_json(args.grid)
    rows = data.get("spirals")
    if not rows:
        print(f"correct_grid: {args.grid} holds no spiral", file=sys.stderr)
        return 1
    try:
        made = corrected(rows, args.piece_excess)
    except CorrectionError as error:
        print(f"correct_grid: {error}", file=sys.stderr)
        return 1
    for row in made:
        print(f"w {row['w']:>4} s {row['s']} d {row['d']:>4} n {row['n']}  R factor "
              + " ".join(f"{k:.4f}" for k in row["r_factor"][1:])
              + "  L factor " + " ".join(f"{k:.5f}" for k in row["l_factor"][1:]))
    Path(args.out).write_text(json.dumps(
        {"generator": "benches/spiral/correct_grid.py from " + str(args.grid),
         "method": f"{data.get('method', '')}; cross-section carried from {GRID_SETTING} to "
                   f"{FINE_SETTING} (strips, layers, grading) on straight sections of "
                   f"{LENGTH:g} um; rise of R above DC times {args.piece_excess:.4f} for pieces",
         "piece_excess": args.piece_excess, "spirals": made,
         "refused": data.get("refused", [])}, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
