#!/usr/bin/env python3
# ==============================================================================
# mismatch_hand.py   hand mismatch sigma of the lv gate level
# ==============================================================================

import argparse
import json
import shutil
import sys
from pathlib import Path

from spokelay import pelgrom

LABELS = {
    "bandgap_pair":      "bandgap pair M26/M27, load M28/M29",
    "mirror_ratio":      "mirror ratio M20/M21",
    "mirror_output":     "mirror M22 against M20/M21",
    "regulator_pair":    "regulator pair M48/M49, load M50/M51",
    "bandgap_resistors": "bandgap resistors R3 to R6",
    "divider":           "divider R7+R8 over R9",
}


def table(result):
    lines = [f"{result['corner']}: V(a) {result['va_v']:.3f} V, vref {result['vref_v']:.4f} V, "
             f"level {result['level_v']:.4f} V",
             f"  {'contribution':40s} {'sigma mV':>9s} {'% level':>8s}"]
    for name, part in result["contributions"].items():
        lines.append(f"  {LABELS.get(name, name):40s} {1e3 * part['v']:9.2f} "
                     f"{part['percent']:8.3f}")
    lines.append(f"  {'total':40s} {1e3 * result['total']['v']:9.2f} "
                 f"{result['total']['percent']:8.3f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="One sigma mismatch of the lv gate level GM from Pelgrom's law")
    parser.add_argument("out", help="JSON of both corners")
    parser.add_argument("--netlist", default="build/netlist/gate_generators.spice")
    parser.add_argument("--va-ff", type=float, default=0.856,
                        help="V(a) at ff_cold in V (default: the lv gate bench's mean)")
    parser.add_argument("--va-ss", type=float, default=0.667,
                        help="V(a) at ss_hot in V (default: the lv gate bench's mean)")
    parser.add_argument("--workdir", default="build/mismatch_hand")
    args = parser.parse_args(argv)

    results = []
    try:
        params = pelgrom.kit_parameters()
        for corner, va in (("ff_cold", args.va_ff), ("ss_hot", args.va_ss)):
            workdir = Path(args.workdir) / corner
            if workdir.exists():
                shutil.rmtree(workdir)
            results.append(pelgrom.lv_gate(args.netlist, corner, va, params=params,
                                           workdir=workdir))
    except pelgrom.MismatchError as error:
        print(f"error: {error}")
        return 1

    for result in results:
        print(table(result))
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(results, indent=2) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
