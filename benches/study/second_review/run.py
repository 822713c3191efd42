#!/usr/bin/env python3
# ==============================================================================
# run.py   Shortest runs of the second review cases
# ==============================================================================

import argparse
import re
import shutil
import sys
from pathlib import Path

from spokelay import spice

HERE = Path(__file__).resolve().parent

# stand-in network, the lowest cascode stress of four tuning runs
NETWORK = {
    "vdd_supply": 1.2,
    "l_feed":     "6n",
    "c_shunt":    "1.5p",
    "l_series":   "1n",
    "c_series":   "10p",
    "r_load":     20,
}

MEASURE = re.compile(r"^([a-z]\w*)\s*=\s*([-+0-9.eE]+)", re.MULTILINE)


def run(deck, netlist, workdir, overrides):
    workdir = Path(workdir)
    if workdir.exists():
        shutil.rmtree(workdir)
    workdir.mkdir(parents=True)
    if not Path(netlist).is_file():
        raise SystemExit(f"run: {netlist} is missing")
    shutil.copy(netlist, workdir / "classe_switch.spice")
    for name in ("stage.inc", deck):
        shutil.copy(HERE / name, workdir / name)
    params = dict(NETWORK, **overrides)
    (workdir / "params.inc").write_text(
        "".join(f".param {key} = {value}\n" for key, value in params.items()))
    try:
        log = spice.run(deck, workdir)
    except spice.SpiceError as error:
        raise SystemExit(f"run: {error}") from None
    if "failed" in log.lower():
        raise SystemExit(f"run: {deck} failed; see {workdir / 'ngspice.log'}")
    return {name: float(value) for name, value in MEASURE.findall(log)}


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("deck")
    parser.add_argument("netlist")
    parser.add_argument("--workdir", default="build/study/second_review")
    parser.add_argument("--set", action="append", default=[], help="name=value")
    args = parser.parse_args(argv)
    overrides = dict(item.split("=", 1) for item in args.set)
    figures = run(args.deck, args.netlist, Path(args.workdir) / Path(args.deck).stem, overrides)
    if not figures:
        raise SystemExit("run: no figure printed")
    for name, value in figures.items():
        print(f"{name:16s} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
