#!/usr/bin/env python3
# ==============================================================================
# spiral_feed.py   DC-feed spiral laid out alone
# ==============================================================================

import argparse
import sys
from pathlib import Path

from spokelay import files, spiral

CELL = "spiral_feed"
KEYS = {"width": float, "space": float, "inner": float, "turns": int, "shape": str,
        "current_ma": float}


def read_spec(path):
    return spiral.SpiralSpec(**files.section(path, "spiral", KEYS))


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("sizes")
    parser.add_argument("gds")
    args = parser.parse_args(argv)
    try:
        layout, geometry = spiral.draw_alone(read_spec(args.sizes), CELL)
    except (ValueError, spiral.SpiralError) as error:
        print(f"spiral_feed: {error}", file=sys.stderr)
        return 1
    out = Path(args.gds)
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    print(f"spiral_feed: {out} outer {geometry.outer:.2f} um, IND {2 * geometry.ind_half:.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
