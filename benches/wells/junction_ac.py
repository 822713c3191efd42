#!/usr/bin/env python3
# ==============================================================================
# junction_ac.py   Isolated-well junction of an extracted cell, AC run
# ==============================================================================

import argparse
import sys
from pathlib import Path

from spokelay import extract, kit, spice, wells

DECK = """\
* isolated-well junction, {what}
.lib {models}/cornerMOSlv.lib mos_tt
.lib {models}/cornerMOShv.lib mos_tt
.lib {models}/cornerDIO.lib dio_tt
{include}
VT t 0 dc {reverse} ac 0
VS s 0 dc 0 ac 1
VB b 0 dc 0 ac 0
{device}
.control
ac lin 1 1meg 1meg
let cap = mag(i(VT)) / (2 * pi * 1e6)
echo "cap = $&cap"
alter @VS[acmag] = 0
alter @VT[acmag] = 1
ac lin 1 1meg 1meg
let outer = mag(i(VB)) / (2 * pi * 1e6)
echo "outer = $&outer"
.endc
.end
"""


def capacitance(workdir, what, device, include="", reverse=1.2):
    """Body-to-tie capacitance with the body driven, read in the tie source,
    and tie-to-substrate capacitance with the tie driven, read in the
    substrate source, both in F."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    deck = workdir / f"{what}.sp"
    deck.write_text(DECK.format(what=what, models=kit.pdk_root() / "libs.tech/ngspice/models",
                                include=include, reverse=reverse, device=device))
    return spice.echoed(spice.run(deck.name, workdir, timeout=300), ("cap", "outer"))


def instance(netlist, cell, well):
    """The extracted cell with its body on s, its tie on t, the substrate on b
    and every other port grounded."""
    ports = next(line.split()[2:] for line in Path(netlist).read_text().splitlines()
                 if line.lower().startswith(".subckt"))
    for key in ("body", "tie", "substrate"):
        if well[key] not in ports:
            raise wells.WellError(f"{well[key]}, the {key} of well {well['name']}, is not a "
                                  f"port of {cell}")
    nets = {well["body"]: "s", well["tie"]: "t", well["substrate"]: "b"}
    return f"X1 {' '.join(nets.get(port, '0') for port in ports)} {cell}"


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist", help="extracted netlist of the cell")
    parser.add_argument("cell")
    parser.add_argument("rings", help="ring table with the isolated well")
    parser.add_argument("--reverse", type=float, default=1.2, help="tie above body (V)")
    parser.add_argument("--workdir", default="build/wells")
    args = parser.parse_args(argv)
    try:
        (well, *others) = extract.read_wells(args.rings)
        if others:
            raise wells.WellError(f"{args.rings} lists {len(others) + 1} wells; give one")
        netlist = Path(args.netlist).resolve()
        figures = capacitance(Path(args.workdir) / args.cell, args.cell,
                              instance(netlist, args.cell, well), f".include {netlist}",
                              args.reverse)
        hand = wells.junction_capacitance(well["l"], well["w"], args.reverse)
    except (ValueError, spice.SpiceError, kit.KitError, extract.ExtractError, StopIteration) as error:
        print(f"junction_ac: {error}", file=sys.stderr)
        return 1
    print(f"cell = {args.cell}")
    print(f"well_l_um = {well['l']:g}")
    print(f"well_w_um = {well['w']:g}")
    print(f"reverse_v = {args.reverse:g}")
    print(f"body_tie_ff = {figures['cap'] * 1e15:.2f}")
    print(f"hand_body_tie_ff = {hand * 1e15:.2f}")
    print(f"ratio = {figures['cap'] / hand:.4f}")
    print(f"tie_substrate_ff = {figures['outer'] * 1e15:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
