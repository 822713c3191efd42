#!/usr/bin/env python3
# ==============================================================================
# enable_bench.py   EN step of the output stage with its gate generators
# ==============================================================================

import argparse
import sys
from pathlib import Path

import numpy as np

from spokelay import envelope, pool, precharge, settling, stage, stress, waveform

FREQUENCY = stage.FREQUENCY
PERIOD = stage.PERIOD
EDGE = 5e-9                 # s, EN rising
WINDOW_NS = 600.0           # after the edge
FULL_PERIODS = 2400         # cold start, EN high from the start
SHORT_PERIODS = 400         # precharged start
SETTLE_LIMIT_NS = 300.0
STRESS_LIMIT = 1.0
SUPPLIES = (1.14, 1.2, 1.26)
BENCH = "enable"


class BenchError(RuntimeError):
    pass


ERRORS = (BenchError, stage.StageError, stress.StressError, waveform.WaveformError,
          envelope.EnvelopeError, settling.SettlingError, precharge.PrechargeError)


def deck(point, corner, mim_extreme, stop, edge, generators=stage.GENERATORS, **options):
    return stage.bench(point, corner, mim_extreme, stop, edge, generators, **options)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def reference(point, corner, mim_extreme, workdir, generators=stage.GENERATORS,
              periods=FULL_PERIODS, supply=None, initial=None, keep=None,
              window=settling.GROUP):
    """Steady state with EN high from the start, held to the settling rule,
    its figures over the last window periods. initial precharges the nodes
    for a short run. keep, a list, receives the waveforms."""
    waves = stage.simulate(deck(point, corner, mim_extreme, periods * PERIOD, 0.0, generators,
                                supply=supply, initial=initial), workdir)
    if keep is not None:
        keep.append(waves)
    try:
        rule = settling.settled(waves, FREQUENCY)
    except settling.SettlingError as error:
        raise BenchError(f"{corner} {mim_extreme}: {error} after {periods} periods") from None
    late = waves["time"][-1] - window * PERIOD
    window_late = waves["time"] > late
    fft = waveform.figures(waves, FREQUENCY, window, stage.LOAD, "v(out)",
                           ("v(g)", "i(vg)"), [("v(vdd)", "i(vdd)")])
    rows = stress.peaks(stress.devices(Path(workdir) / "bench.sp"), waves, start=late)
    worst = stress.worst(rows)
    return {"amplitude_v": rule["amplitude_v"], "pout_dbm": fft["pout_fft_dbm"],
            "pdc_mw": fft["pdc_fft_mw"], "stress_ratio": worst.ratio,
            "stress_worst": f"{worst.device.name}.{worst.pair}",
            "gc_v": float(np.mean(waves["v(gc)"][window_late])),
            "gm_v": float(np.mean(waves["v(gm)"][window_late])),
            "drift_db": rule["drift_db"], "gc_drift_v": rule["gate_drift_v"],
            "remaining_db": rule["remaining_db"], "remaining_gc_v": rule["remaining_v_gc"],
            "remaining_gm_v": rule["remaining_v_gm"], "periods": periods,
            "precharged": bool(initial)}


def start(corner, mim_extreme, precharged):
    """Periods and precharge levels of a steady-state run."""
    if not precharged:
        return FULL_PERIODS, None
    return SHORT_PERIODS, precharge.start(BENCH, corner, mim_extreme, FREQUENCY)


def precharge_run(point, corner, mim_extreme, workdir, generators=stage.GENERATORS):
    """Precharge levels of one corner from a cold run and a probe run, and the
    short form's figures against the cold run's."""
    workdir = Path(workdir)
    kept = []
    full = reference(point, corner, mim_extreme, workdir / "full", generators, keep=kept,
                     window=precharge.COMPARED)
    level = precharge.settled_levels(kept[0], FREQUENCY)
    probe = stage.simulate(deck(point, corner, mim_extreme, precharge.PROBE * PERIOD, 0.0,
                                generators, initial=level), workdir / "probe")
    initial = precharge.started(level, probe, FREQUENCY)
    short = reference(point, corner, mim_extreme, workdir / "short", generators,
                      SHORT_PERIODS, initial=initial, window=precharge.COMPARED)
    rows, misses = precharge.compare(full, short, decibels=("pout_dbm",),
                                     volts=("gc_v", "gm_v"), ratios=("stress_ratio",))
    return {"corner": corner, "mim": mim_extreme,
            "key": precharge.key(BENCH, corner, mim_extreme, FREQUENCY), "levels": initial,
            "comparison": rows, "misses": misses}


def step_run(point, corner, mim_extreme, workdir, generators=stage.GENERATORS,
             window_ns=WINDOW_NS):
    """Envelope and start-up stress of one EN step."""
    stop = EDGE + window_ns * 1e-9
    waves = stage.simulate(deck(point, corner, mim_extreme, stop, EDGE, generators), workdir)
    ends, amplitudes = envelope.envelope(waves["time"], waves["v(out)"], FREQUENCY, start=EDGE)
    rows = stress.peaks(stress.devices(Path(workdir) / "bench.sp"), waves, start=0.0)
    worst = stress.worst(rows)
    return {"ends": [float(value) for value in ends],
            "amplitudes": [float(value) for value in amplitudes],
            "stress_ratio": worst.ratio, "stress_worst": f"{worst.device.name}.{worst.pair}"}


def judged(step, steady, corner, mim_extreme):
    """Settle time of a step against the settled amplitude of its reference."""
    found = envelope.settle(np.array(step["ends"]), np.array(step["amplitudes"]),
                            steady["amplitude_v"], EDGE)
    return {"corner": corner, "mim": mim_extreme, "settle_ns": found.settle_ns,
            "entered": found.entered, "window_ns": found.window_ns,
            "stress_ratio": step["stress_ratio"], "stress_worst": step["stress_worst"],
            "reference": steady}


def enable_run(point, corner, mim_extreme, workdir, generators=stage.GENERATORS,
               window_ns=WINDOW_NS, reference_generators=None, precharged=False):
    """Settle time and start-up stress of one corner and MIM extreme.
    reference_generators, where given, makes the settled reference in place
    of generators: a fault that slows the start-up alone keeps the steady
    state of the design, and its own reference would not settle."""
    workdir = Path(workdir)
    periods, initial = start(corner, mim_extreme, precharged)
    steady = reference(point, corner, mim_extreme, workdir / "reference",
                       reference_generators or generators, periods, initial=initial)
    step = step_run(point, corner, mim_extreme, workdir / "step", generators, window_ns)
    return judged(step, steady, corner, mim_extreme)


# ------------------------------------------------------------------------------
# Disabled stage, burst end and a late drive
# ------------------------------------------------------------------------------

OFF_PERIODS = stage.OFF_PERIODS
OFF_READ = stage.OFF_READ
OFF_LIMIT_UA = stage.OFF_LIMIT_UA
BURST_AFTER_NS = 500.0      # run after EN falls
QUIET_V = 0.02              # drain swing left at the end of a burst-end run
LATE_TIMES_NS = (300.0, 600.0, 800.0, 1100.0)   # drive on, off, on, end


def off_run(point, corner, workdir, generators=stage.GENERATORS, forced=False):
    """Supply current and stress with EN low, the drive absent or forced."""
    stop = OFF_PERIODS * PERIOD
    text = deck(point, corner, "mim_low", stop, 1.0, generators, forced=forced,
                en_wave="0 0 1 0")
    waves = stage.simulate(text, workdir)
    time = waves["time"]
    window = time > stop - OFF_READ * PERIOD
    if np.count_nonzero(window) < OFF_READ:
        raise BenchError(f"{corner}: too few points in the last {OFF_READ} periods")
    idd_ua = -float(np.trapezoid(waves["i(vdd)"][window], time[window])
                    / (time[window][-1] - time[window][0])) * 1e6
    rows = stress.peaks(stress.devices(Path(workdir) / "bench.sp"), waves, start=0.0)
    worst = stress.worst(rows)
    return {"corner": corner, "drive": "forced" if forced else "absent", "idd_ua": idd_ua,
            "stress_ratio": worst.ratio, "stress_worst": f"{worst.device.name}.{worst.pair}",
            "gc_v": float(np.mean(waves["v(gc)"][window])),
            "gm_v": float(np.mean(waves["v(gm)"][window]))}


def burst_run(point, corner, mim_extreme, workdir, generators=stage.GENERATORS,
              precharged=False):
    """EN falls with the drive present after a settled burst; stress until quiet."""
    settle_periods, initial = start(corner, mim_extreme, precharged)
    fall = settle_periods * PERIOD
    stop = fall + BURST_AFTER_NS * 1e-9
    vdd = stage.corner_values(corner)["vdd"]
    text = deck(point, corner, mim_extreme, stop, 1.0, generators,
                en_wave=f"0 {vdd} {fall:g} {vdd} {fall + 1e-9:g} 0", initial=initial)
    waves = stage.simulate(text, workdir)
    time = waves["time"]
    burst = {name: values[time <= fall * (1 + 1e-12)] for name, values in waves.items()}
    try:
        settling.settled(burst, FREQUENCY)
    except settling.SettlingError as error:
        raise BenchError(f"{corner} {mim_extreme}: burst before EN falls, {error}") from None
    rows = stress.peaks(stress.devices(Path(workdir) / "bench.sp"), waves, start=fall)
    worst = stress.worst(rows)
    tail = time > stop - 20 * PERIOD
    swing = float(np.ptp(waves["v(d)"][tail]))
    released = time[np.argmax((time > fall) & (waves["v(gm)"] < 0.5 * waves["v(gm)"][
        np.searchsorted(time, fall)]))]
    return {"corner": corner, "mim": mim_extreme, "stress_ratio": worst.ratio,
            "stress_worst": f"{worst.device.name}.{worst.pair}", "drain_swing_end_v": swing,
            "quiet": swing < QUIET_V, "lv_release_ns": (released - fall) * 1e9}


def late_run(point, corner, mim_extreme, workdir, generators=stage.GENERATORS,
             precharged=False):
    """The drive applied after EN has settled, removed and applied again."""
    on, off, again, end = (value * 1e-9 for value in LATE_TIMES_NS)
    periods, initial = start(corner, mim_extreme, precharged)
    steady = reference(point, corner, mim_extreme, Path(workdir) / "reference", generators,
                       periods, initial=initial)
    text = deck(point, corner, mim_extreme, end, EDGE, generators,
                drive_wave=f"0 0 {on:g} 0 {on + 1e-9:g} 1 {off:g} 1 {off + 1e-9:g} 0 "
                           f"{again:g} 0 {again + 1e-9:g} 1")
    waves = stage.simulate(text, Path(workdir) / "late")
    settles = []
    for begin, stop in ((on, off), (again, end)):
        part = waves["time"] <= stop
        ends, amplitudes = envelope.envelope(waves["time"][part], waves["v(out)"][part],
                                             FREQUENCY, start=begin)
        found = envelope.settle(ends, amplitudes, steady["amplitude_v"], begin)
        settles.append((found.settle_ns, found.entered))
    rows = stress.peaks(stress.devices(Path(workdir) / "late" / "bench.sp"), waves, start=0.0)
    worst = stress.worst(rows)
    return {"corner": corner, "mim": mim_extreme, "settle_first_ns": settles[0][0],
            "settle_again_ns": settles[1][0], "entered": all(flag for _, flag in settles),
            "stress_ratio": worst.ratio, "stress_worst": f"{worst.device.name}.{worst.pair}"}


def level_run(point, corner, supply, workdir, generators=stage.GENERATORS):
    """Steady gate levels of one corner and supply against their windows."""
    steady = reference(point, corner, "mim_low", workdir, generators, supply=supply)
    return {"corner": corner, "vdd": supply, "gc_v": steady["gc_v"], "gm_v": steady["gm_v"],
            "gc_in": stage.in_window(steady["gc_v"], stage.HV_WINDOW),
            "gm_in": stage.in_window(steady["gm_v"], stage.LV_WINDOW),
            "pout_dbm": steady["pout_dbm"], "stress_ratio": steady["stress_ratio"],
            "stress_worst": steady["stress_worst"]}


# ------------------------------------------------------------------------------
# Jobs
# ------------------------------------------------------------------------------
# Every job is one ngspice run. The references of the EN step are separate
# jobs, shared by every step at the same corner that judges against them.

def _job(job):
    kind, point, corner, mim_extreme, workdir, generators, extra = job
    try:
        if kind == "reference":
            periods, initial = start(corner, mim_extreme, extra["precharged"])
            return reference(point, corner, mim_extreme, workdir, generators, periods,
                             initial=initial)
        if kind == "step":
            return step_run(point, corner, mim_extreme, workdir, generators, extra["window_ns"])
        if kind == "off":
            return off_run(point, corner, workdir, generators, forced=mim_extreme == "forced")
        if kind == "burst":
            return burst_run(point, corner, mim_extreme, workdir, generators,
                             extra["precharged"])
        if kind == "late":
            return late_run(point, corner, mim_extreme, workdir, generators,
                            extra["precharged"])
        if kind == "level":
            return level_run(point, corner, extra["supply"], workdir, generators)
        if kind == "precharge":
            return precharge_run(point, corner, mim_extreme, workdir, generators)
        raise BenchError(f"no job kind {kind}")
    except ERRORS as error:
        return {"corner": corner, "mim": mim_extreme, "error": str(error)}


def cases(corners, mims):
    """(corner, mim) pairs: each corner with every MIM extreme, or with the one
    it names as corner:mim."""
    found = []
    for entry in corners.split(","):
        corner, _, mim_extreme = entry.partition(":")
        found += [(corner, mim_extreme)] if mim_extreme else [
            (corner, name) for name in mims.split(",")]
    return found


def step_rows(point, args):
    """EN steps at every corner and MIM extreme, and the faulted ones, each
    judged against the shared reference of its corner."""
    generators = Path(args.generators).resolve()
    reference_generators = (Path(args.reference_generators).resolve()
                            if args.reference_generators else generators)
    runs = [(corner, mim_extreme, generators, False)
            for corner, mim_extreme in cases(args.corners, args.mims)]
    if args.faulted:
        for at in args.faulted_at:
            corner, mim_extreme = at.split(",")
            runs.append((corner, mim_extreme, Path(args.faulted).resolve(), True))
    work = Path(args.workdir)
    extra = {"precharged": args.precharged, "window_ns": args.window_ns}
    keys = sorted({(corner, mim_extreme) for corner, mim_extreme, _, _ in runs})
    faulted_extra = dict(extra, window_ns=args.faulted_window_ns or args.window_ns)
    steps = [("step", point, corner, mim_extreme,
              work / f"{'faulted_' if faulted else ''}{corner}_{mim_extreme}" / "step",
              netlist, faulted_extra if faulted else extra)
             for corner, mim_extreme, netlist, faulted in runs]
    references = [("reference", point, corner, mim_extreme,
                   work / f"reference_{corner}_{mim_extreme}", reference_generators, extra)
                  for corner, mim_extreme in keys]
    done = pool.run_jobs(_job, steps + references, count=args.workers)
    steady = dict(zip(keys, done[len(steps):]))
    rows = []
    for (corner, mim_extreme, _, faulted), step in zip(runs, done[:len(steps)]):
        reference_row = steady[(corner, mim_extreme)]
        if "error" in step or "error" in reference_row:
            row = {"corner": corner, "mim": mim_extreme,
                   "error": step.get("error") or f"reference: {reference_row['error']}"}
        else:
            try:
                row = judged(step, reference_row, corner, mim_extreme)
            except ERRORS as error:
                row = {"corner": corner, "mim": mim_extreme, "error": str(error)}
        rows.append(row | {"faulted": faulted})
    return rows


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def print_rows(mode, rows):
    failed = False
    for row in rows:
        name = row.get("mim", row.get("vdd", ""))
        if "error" in row:
            print(f"{row['corner']:15s} {name!s:9s} error: {row['error']}")
            failed = True
        elif mode == "off":
            print(f"{row['corner']:15s} drive {row['drive']:7s} idd_ua {row['idd_ua']:8.3f}  "
                  f"stress {row['stress_ratio']:.3f} ({row['stress_worst']})  gc {row['gc_v']:.3f} V "
                  f"gm {row['gm_v']:.3f} V")
        elif mode == "burst":
            print(f"{row['corner']:15s} {row['mim']:9s} stress {row['stress_ratio']:.3f} "
                  f"({row['stress_worst']})  drain swing at the end {row['drain_swing_end_v']:.4f} V"
                  f"{'' if row['quiet'] else ' (not quiet)'}  lv gate released "
                  f"{row['lv_release_ns']:.1f} ns after EN")
        elif mode == "late":
            print(f"{row['corner']:15s} {row['mim']:9s} settle_ns {row['settle_first_ns']:.1f} and "
                  f"{row['settle_again_ns']:.1f}{'' if row['entered'] else ' (never in band)'}  "
                  f"stress {row['stress_ratio']:.3f} ({row['stress_worst']})")
        elif mode == "levels":
            print(f"{row['corner']:15s} {row['vdd']:.2f} V  gc {row['gc_v']:.3f} V "
                  f"{'in' if row['gc_in'] else 'OUT':3s}  gm {row['gm_v']:.3f} V "
                  f"{'in' if row['gm_in'] else 'OUT':3s}  pout {row['pout_dbm']:.2f} dBm  stress "
                  f"{row['stress_ratio']:.3f} ({row['stress_worst']})")
        else:
            ref = row["reference"]
            print(f"{row['corner']:15s} {row['mim']:9s}{' faulted' if row['faulted'] else ''} "
                  f"settle_ns {row['settle_ns']:7.1f}"
                  f"{'' if row['entered'] else ' (never in band, window)'}  stress "
                  f"{row['stress_ratio']:.3f} ({row['stress_worst']})  pout {ref['pout_dbm']:.2f} dBm "
                  f"gc {ref['gc_v']:.3f} V gm {ref['gm_v']:.3f} V")
    return 1 if failed else 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="EN step of the output stage")
    parser.add_argument("out", help="JSON of every run")
    parser.add_argument("--point", default=str(stage.POINT))
    parser.add_argument("--generators", default=str(stage.GENERATORS))
    parser.add_argument("--corners", default="tt,ss_hot,ff_cold")
    parser.add_argument("--mims", default="mim_low,mim_high")
    parser.add_argument("--workdir", default="build/enable")
    parser.add_argument("--workers", type=int, default=None,
                        help="at most this many runs at once (default: the cores this "
                             "process may use)")
    parser.add_argument("--window-ns", type=float, default=WINDOW_NS, help="window after EN")
    parser.add_argument("--reference-generators", default=None,
                        help="generators of the settled reference, where a fault slows the "
                             "start-up alone (default: --generators)")
    parser.add_argument("--faulted", default=None,
                        help="generators of a planted fault, stepped at each --faulted-at and "
                             "judged against the clean reference there")
    parser.add_argument("--faulted-at", action="append", default=[], metavar="CORNER,MIM")
    parser.add_argument("--faulted-window-ns", type=float, default=None,
                        help="window after EN of the faulted steps (default: --window-ns)")
    parser.add_argument("--precharged", action="store_true",
                        help=f"steady states from the precharge table, {SHORT_PERIODS} periods "
                             f"in place of {FULL_PERIODS} from a cold start")
    parser.add_argument("--mode", choices=["step", "off", "burst", "late"], default="step",
                        help="EN step, disabled stage (--mims absent,forced for the drive), "
                             "burst end or late drive")
    parser.add_argument("--levels", action="store_true",
                        help="steady gate levels over the supply range at every corner and "
                             "crossing, in place of the EN step")
    parser.add_argument("--precharge", action="store_true",
                        help="precharge levels of every corner and MIM extreme from cold "
                             "runs, written to the precharge table, and the short form "
                             "against the cold one")
    args = parser.parse_args(argv)
    if args.faulted and not args.faulted_at:
        parser.error("--faulted needs at least one --faulted-at CORNER,MIM")
    if any(len(at.split(",")) != 2 for at in args.faulted_at):
        parser.error("--faulted-at takes CORNER,MIM")
    try:
        point = stage.read_point(args.point)
    except stage.StageError as error:
        print(f"enable_bench: {error}", file=sys.stderr)
        return 1
    work = Path(args.workdir)
    generators = Path(args.generators).resolve()
    extra = {"precharged": args.precharged}
    if args.precharge:
        jobs = [("precharge", point, corner, mim_extreme, work / f"{corner}_{mim_extreme}",
                 generators, extra)
                for corner, mim_extreme in cases(args.corners, args.mims)]
        rows = pool.run_jobs(_job, jobs, args.out, args.workers)
        return precharge.report(rows, "benches/enable/enable_bench.py --precharge")
    if args.levels:
        jobs = [("level", point, corner, "mim_low", work / f"{corner}_{supply:.2f}", generators,
                 {"supply": supply})
                for corner in list(stage.CORNERS) + list(stage.CROSSINGS) for supply in SUPPLIES]
        mode = "levels"
    elif args.mode != "step":
        jobs = [(args.mode, point, corner, mim_extreme,
                 work / f"{args.mode}_{corner}_{mim_extreme}", generators, extra)
                for corner, mim_extreme in cases(args.corners, args.mims)]
        mode = args.mode
    else:
        rows = step_rows(point, args)
        pool.write_rows(rows, args.out)
        return print_rows("step", rows)
    rows = pool.run_jobs(_job, jobs, args.out, args.workers)
    return print_rows(mode, rows)


if __name__ == "__main__":
    sys.exit(main())
