#!/usr/bin/env python3
# ==============================================================================
# cost_per_period.py   Seconds per RF period of an extracted cell
# ==============================================================================

import argparse
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from spokelay import spice

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "tests/cases/cost_per_period.sp"


class CostError(RuntimeError):
    pass


def count_elements(netlist):
    counts = {"devices": 0, "resistors": 0, "capacitors": 0}
    for line in netlist.read_text().splitlines():
        head = line[:1].lower()
        if head == "x":
            counts["devices"] += 1
        elif head == "r":
            counts["resistors"] += 1
        elif head == "c":
            counts["capacitors"] += 1
    if counts["devices"] == 0:
        raise CostError(f"{netlist}: no device instance found")
    return counts


def run(netlist, periods, workdir):
    netlist = Path(netlist)
    if not netlist.is_file():
        raise CostError(f"{netlist}: extracted netlist is missing (run 'signoff extract' first)")
    if periods < 1:
        raise CostError("the period count must be at least 1")
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise CostError("ngspice is not on PATH")

    workdir = Path(workdir)
    if workdir.exists():
        shutil.rmtree(workdir)
    workdir.mkdir(parents=True)
    shutil.copy(netlist, workdir / "classe_switch.spice")
    shutil.copy(DECK, workdir / "deck.sp")
    (workdir / "periods.inc").write_text(f".param periods = {periods}\n")
    env = spice.prepare(workdir)
    start = time.perf_counter()
    result = subprocess.run([ngspice, "-b", "deck.sp"], cwd=workdir, env=env,
                            capture_output=True, text=True)
    seconds = time.perf_counter() - start
    log = result.stdout + result.stderr
    (workdir / "ngspice.log").write_text(log)
    if result.returncode != 0:
        raise CostError(f"ngspice exited {result.returncode}; see {workdir / 'ngspice.log'}")
    match = re.search(r"^vd_peak\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE)
    if not match:
        raise CostError(f"no vd_peak in {workdir / 'ngspice.log'}")
    peak = float(match.group(1))
    if not 1.2 < peak < 10:
        raise CostError(f"drain peak {peak:.3f} V: the cell did not switch")
    return {**count_elements(netlist), "periods": periods, "seconds": seconds,
            "seconds_per_period": seconds / periods, "vd_peak": peak}


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist")
    parser.add_argument("--periods", type=int, default=10)
    parser.add_argument("--workdir", default="build/cost")
    args = parser.parse_args(argv)
    try:
        figures = run(args.netlist, args.periods, args.workdir)
    except CostError as error:
        print(f"cost_per_period: {error}", file=sys.stderr)
        return 1
    for key, value in figures.items():
        print(f"{key:20s} = {value:.4g}" if isinstance(value, float) else f"{key:20s} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
