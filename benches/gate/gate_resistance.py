#!/usr/bin/env python3
# ==============================================================================
# gate_resistance.py   Lumped gate resistance of an extracted cell
# ==============================================================================

import argparse
import sys

from spokelay import kit, resistance


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist")
    parser.add_argument("port")
    parser.add_argument("--straps", help="strap table for the hand calculation")
    parser.add_argument("--part", help="strap name prefix (switch for G, cascode for GC)")
    args = parser.parse_args(argv)
    try:
        result = resistance.figures(args.netlist, args.port, args.straps, args.part)
    except (resistance.GateError, kit.KitError) as error:
        print(f"gate_resistance: {error}", file=sys.stderr)
        return 1
    for key, value in result.items():
        print(f"{key:20s} = {value:.4g}" if isinstance(value, float) else f"{key:20s} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
