#!/usr/bin/env python3
# ==============================================================================
# lv_gate_bench.py   lv gate regulator of the generators, without drive
# ==============================================================================

import argparse
import math
import shutil
import sys
from pathlib import Path

from spokelay import pool, spice, stage

EDGE_NS = 5.0
STOP_NS = 1000.0
READ_NS = 200.0          # level, ripple and current over the end of the run
STEP_PS = 50.0
LV_WINDOW = stage.LV_WINDOW
SUPPLIES = (1.14, 1.2, 1.26)
FIGURES = ("gm_v", "ripple_v", "vref_v", "va_v", "t_window", "t_drive", "idd_a", "t_ck_a",
           "t_ck_b")
CLOCK_EDGES = (40, 60)     # clock rises timed for its frequency

DECK = """\
* classe_pa lv gate bench, {corner}, {vdd} V
.lib cornerMOSlv.lib {mos}
.lib cornerMOShv.lib {mos}
.lib cornerDIO.lib {dio}
.lib cornerRES.lib {res}
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib {hbt}
.include {generators}
.temp {temp}

vdd  vdd 0 {vdd}
ven  en  0 pwl(0 0 {edge}n 0 {rise}n {vdd})
xgen vdd en 0 gc gm ebias 0 gate_generators

.options reltol=1e-3 method=gear
.control
tran {step}p {stop}n
meas tran gm_v avg v(gm) from={start}n to={stop}n
meas tran ripple_v pp v(gm) from={start}n to={stop}n
meas tran vref_v avg v(xgen.vref) from={start}n to={stop}n
meas tran va_v avg v(xgen.a) from={start}n to={stop}n
meas tran t_window when v(gm)={low} rise=1
meas tran t_drive when v(ebias)={half} rise=1
meas tran idd_a avg i(vdd) from={start}n to={stop}n
meas tran t_ck_a when v(xgen.ck)={half} rise={edge_a}
meas tran t_ck_b when v(xgen.ck)={half} rise={edge_b}
.endc
.end
"""


class BenchError(RuntimeError):
    pass


def deck(corner, supply, generators):
    values = stage.corner_values(corner)
    return DECK.format(corner=corner, vdd=supply, mos=values["mos"], dio=values["dio"],
                       res=values["res"], hbt=stage.HBT_CORNER[values["mos"]],
                       temp=values["temp"], generators=generators, edge=EDGE_NS,
                       rise=EDGE_NS + 1.0, step=STEP_PS, stop=STOP_NS,
                       start=STOP_NS - READ_NS, low=LV_WINDOW[0], half=supply / 2,
                       edge_a=CLOCK_EDGES[0], edge_b=CLOCK_EDGES[1])


def figures(log):
    """The bench's measures; a missing or failed one is an error."""
    try:
        found = spice.echoed(log, FIGURES)
    except spice.SpiceError as error:
        raise BenchError(str(error)) from None
    for name, value in found.items():
        if not math.isfinite(value):
            raise BenchError(f"{name} is not finite")
    return found


def run(corner, supply, generators, workdir):
    workdir = Path(workdir)
    if workdir.exists():
        shutil.rmtree(workdir)
    workdir.mkdir(parents=True)
    if not Path(generators).is_file():
        raise BenchError(f"{generators} is missing")
    (workdir / "bench.sp").write_text(deck(corner, supply, generators))
    try:
        log = spice.run("bench.sp", workdir)
    except spice.SpiceError as error:
        raise BenchError(str(error)) from None
    found = figures(log)
    return {"corner": corner, "vdd": supply, "gm_v": found["gm_v"],
            "ripple_mv": 1e3 * found["ripple_v"], "vref_v": found["vref_v"],
            "va_v": found["va_v"], "window_ns": 1e9 * found["t_window"] - EDGE_NS,
            "drive_ns": 1e9 * found["t_drive"] - EDGE_NS, "idd_ua": -1e6 * found["idd_a"],
            "clock_mhz": (CLOCK_EDGES[1] - CLOCK_EDGES[0]) / (found["t_ck_b"] - found["t_ck_a"]) / 1e6,
            "gm_in": stage.in_window(found["gm_v"], LV_WINDOW),
            "drive_after_window": found["t_drive"] > found["t_window"]}


def _job(arguments):
    corner, supply, generators, workdir = arguments
    try:
        return run(corner, supply, generators, workdir)
    except (BenchError, stage.StageError) as error:
        return {"corner": corner, "vdd": supply, "error": str(error)}


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="EN step of the gate generators alone, the switch gate held at ground")
    parser.add_argument("out", help="JSON of every run")
    parser.add_argument("--generators", default=str(stage.GENERATORS))
    parser.add_argument("--corners", default=",".join(list(stage.CORNERS) + list(stage.CROSSINGS)))
    parser.add_argument("--supplies", default=",".join(f"{value:g}" for value in SUPPLIES))
    parser.add_argument("--workdir", default="build/lv_gate")
    parser.add_argument("--workers", type=int, default=None,
                        help="at most this many runs at once (default: the cores this "
                             "process may use)")
    args = parser.parse_args(argv)
    generators = Path(args.generators).resolve()
    jobs = [(corner, float(supply), generators,
             Path(args.workdir) / f"{corner}_{float(supply):.2f}")
            for corner in args.corners.split(",") for supply in args.supplies.split(",")]
    rows = pool.run_jobs(_job, jobs, args.out, args.workers)
    failed = False
    for row in rows:
        if "error" in row:
            print(f"{row['corner']:15s} {row['vdd']:.2f} V error: {row['error']}")
            failed = True
            continue
        print(f"{row['corner']:15s} {row['vdd']:.2f} V  gm {row['gm_v']:.4f} V "
              f"{'in' if row['gm_in'] else 'OUT':3s}  ripple {row['ripple_mv']:5.1f} mV  "
              f"window {row['window_ns']:5.1f} ns  drive {row['drive_ns']:5.1f} ns  "
              f"vref {row['vref_v']:.4f} V  idd {row['idd_ua']:6.1f} uA  "
              f"clock {row['clock_mhz']:.0f} MHz")
        if not row["gm_in"] or not row["drive_after_window"]:
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
