#!/usr/bin/env python3
# ==============================================================================
# enable_bench.py   EN step of the output stage with its gate generators
# ==============================================================================

import argparse
import json
import math
import multiprocessing
import shutil
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches/study/output_stage"))

import study  # noqa: E402
from spokelay import envelope, mim, spice, stress, waveform  # noqa: E402

FREQUENCY = study.FREQUENCY
PERIOD = study.PERIOD
POINT = ROOT / "benches/study/output_stage/points/attempt4_search.toml"
GENERATORS = ROOT / "build/netlist/gate_generators.spice"
MODELS = ROOT / "design/models/inductor2.spice"
STEPS_PER_PERIOD = 100
EDGE = 5e-9                 # s, EN rising
WINDOW_NS = 600.0           # after the edge
REFERENCE_PERIODS = 1000    # EN high from the start
GROUP = 8                   # periods of each settling group
DRIFT_DB = 0.05
DRIFT_V = 0.005
SETTLE_LIMIT_NS = 300.0
STRESS_LIMIT = 1.0
SUPPLIES = (1.14, 1.2, 1.26)

# Gate windows of output-stage study point D (its section 9.4): the hv gate
# held at 2.86 V with failing neighbours at 2.70 V and 3.00 V, the lv gate
# held from 1.23 V to 1.45 V.
HV_WINDOW = (2.70, 3.00)
LV_WINDOW = (1.23, 1.45)


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
# The switch drive is a stand-in for the preamplifier, which is not drawn: a
# behavioural source whose bias and amplitude scale with the output of the
# enable-path filter. Every MIM is the kit's cap_cmim, every spiral inductor2
# and every isolated well the kit's isolbox.

DECK = """\
* classe_pa enable bench, {corner}, {mim}
.lib cornerMOSlv.lib {mos}
.lib cornerMOShv.lib {mos}
.lib cornerDIO.lib {dio}
.lib cornerRES.lib {res}
.lib cornerCAP.lib {cap}
.lib cornerHBT.lib {hbt}
.include {models}
.include {generators}
.temp {temp}

vdd   vdd 0 {vdd}
ven   en  0 pwl({en_wave})
vdrv  drv 0 pwl({drive_wave})

* gate generators, enable network and enable-path filter
xgen  vdd en g gc gm ebias 0 gate_generators

{drive}
* switch, lv cascode and hv cascode with lumped wiring
rvss  ssw 0   {r_source}
xsw   dsw g  ssw ssw sg13_lv_nmos w={w_sw}u l=0.13u ng={ng_sw}
rm1   dsw mid {r_mid_sw}
xmc   dmc gm mid mid sg13_lv_nmos w={w_mid}u l=0.13u ng={ng_mid}
rm2   dmc mid2 {r_mid_mc}
xcas  dcas gc mid2 mid2 sg13_hv_nmos w={w_cas}u l=0.45u ng={ng_cas}
rd    dcas dx {r_drain}
vid   d   dx 0
cstd  d   0 {c_strap_d}
cstm  mid 0 {c_strap_m}
cstm2 mid2 0 {c_strap_m2}
xcmid mid 0 cap_cmim w={side_mid}u l={side_mid}u

* isolated wells: lv cascode on VDD, hv cascode on the drain
xwmc  mid  vdd 0 isolbox l={l_well_mc}u w={l_well_mc}u
xwcas mid2 d   0 isolbox l={l_well_cas}u w={l_well_cas}u

* DC feed, shunt capacitor, series resonator, output
xlf   vdd d  0 inductor2 w={feed_w}u s={feed_s}u d={feed_d}u nr_r={feed_n}
xcsh  d   0  cap_cmim w={side_shunt}u l={side_shunt}u
xl0   d   lb 0 inductor2 w={l0_w}u s={l0_s}u d={l0_d}u nr_r={l0_n}
xc0   lb  out cap_cmim w={side_c0}u l={side_c0}u
xcout out 0  cap_cmim w={side_out}u l={side_out}u
rload out 0  {load}

* With EN low the stack nodes float, and the operating point has a second,
* unphysical solution near -0.55 V with the switch conducting in reverse.
.nodeset v(mid)=0.3 v(mid2)=0.6 v(dmc)=0.6 v(dsw)=0.3
.options reltol=1e-3 method=gear
.tran {step} {stop} 0 {step}

.control
set wr_vecnames
set wr_singlescale
option numdgt=12
run
wrdata waves.txt {vectors}
.endc
.end
"""

STAND_IN = """\
* switch drive, stand-in for the preamplifier; drv applies or removes the RF
bdrv  gs 0 v = {drive_scale} * ({vg_bias} + {vg_amp} * v(drv) * sin(6.283185307179586 * {frequency} * time))
vg    g gs 0
"""

# the kit's HBT corner beside each MOS corner, for the reference's pnpMPA
HBT_CORNER = {"mos_tt": "hbt_typ", "mos_ss": "hbt_wcs", "mos_ff": "hbt_bcs"}
GENERATOR_PORTS = {"VDD": "vdd", "EN": "en", "G": "g", "GC": "gc", "GM": "gm", "EBIAS": "ebias",
                   "VSS": "0"}
VECTORS = ["v(out)", "i(vg)", "v(d)", "v(dcas)", "v(dx)", "v(mid)", "v(mid2)", "v(dsw)", "v(dmc)",
           "v(ssw)", "v(g)", "v(gc)", "v(gm)", "v(ebias)", "v(en)", "v(vdd)", "i(vdd)"]


def vectors(generators):
    """The bench's vectors with every node of the generators' MOS."""
    names = list(VECTORS)
    for name in stress.saved_vectors(generators, "xgen", GENERATOR_PORTS):
        if name not in names:
            names.append(name)
    return names


def side(farad):
    """Side in um of a square cap_cmim of the given capacitance."""
    return mim.grid_side(farad * 1e15)


def deck(point, corner, mim_extreme, stop, edge, generators=GENERATORS, supply=None,
         en_wave=None, drive_wave="0 1", forced=False, drive=None, names=None, step=None):
    """The bench; edge 0 holds EN high from the start. supply replaces the
    corner's VDD. en_wave and drive_wave are pwl pairs in place of the EN
    step and of a drive always present. forced drives the switch whatever
    the enable-path filter says, as a preamplifier that kept driving would.
    drive and names replace the stand-in drive and the saved vectors."""
    values = study.full_network(point, corner, mim_extreme)
    corner_set = dict(study.corner_values(corner))
    if supply is not None:
        corner_set["vdd"] = values["vdd"] = supply
    # the MIM extremes come from the kit's cap corner, so the sizes stay nominal
    nominal = study.full_network(point, corner, "mim_low")
    scale = study.MIM_EXTREMES["mim_low"]
    step = step or PERIOD / STEPS_PER_PERIOD
    en_start = 0.0 if edge > 0 else corner_set["vdd"]
    if en_wave is None:
        en_wave = (f"0 {en_start} {max(edge, 1e-12):g} {en_start} "
                   f"{max(edge, 1e-12) + 1e-9:g} {corner_set['vdd']}")
    drive_scale = "1" if forced else f"v(ebias) / {corner_set['vdd']}"
    if drive is None:
        drive = STAND_IN.format(drive_scale=drive_scale, frequency=FREQUENCY, **values)
    return DECK.format(
        corner=corner, mim=mim_extreme, mos=corner_set["mos"], dio=corner_set["dio"],
        res=corner_set["res"], cap=study.CAP_LIBRARY[mim_extreme], temp=corner_set["temp"],
        hbt=HBT_CORNER[corner_set["mos"]], models=MODELS, generators=generators,
        en_wave=en_wave, drive_wave=drive_wave, drive=drive, step=step, stop=stop,
        load=study.LOAD, vectors=" ".join(names or vectors(generators)),
        side_mid=side(nominal["c_mid"] / scale), side_shunt=side(nominal["c_shunt"] / scale),
        side_c0=side(nominal["c0"] / scale), side_out=side(nominal["c_out"] / scale),
        **{key: value for key, value in values.items()
           if key not in ("c_mid", "c_shunt", "c0", "c_out")})


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def simulate(text, workdir):
    workdir = Path(workdir)
    if workdir.exists():
        shutil.rmtree(workdir)
    workdir.mkdir(parents=True)
    (workdir / "bench.sp").write_text(text)
    try:
        spice.run("bench.sp", workdir)
    except spice.SpiceError as error:
        raise BenchError(str(error)) from None
    if not (workdir / "waves.txt").is_file():
        raise BenchError(f"ngspice wrote no waves.txt in {workdir}")
    return waveform.read_wrdata(workdir / "waves.txt")


def amplitude(waves, start, periods, frequency=FREQUENCY):
    """Fundamental amplitude of v(out) over whole periods from start, in V."""
    samples = waveform.resample(waves, "v(out)", start, periods, frequency)
    count = len(samples)
    phase = np.exp(-2j * np.pi * periods * np.arange(count) / count)
    return float(2 * abs(np.sum(samples * phase)) / count)


def settled(waves, frequency=FREQUENCY):
    """Output amplitude of the last group and its drift, and the hv gate
    average's drift, between the last two groups; refused past the rule."""
    stop = waves["time"][-1]
    late, early = stop - GROUP / frequency, stop - 2 * GROUP / frequency
    last = amplitude(waves, late, GROUP, frequency)
    before = amplitude(waves, early, GROUP, frequency)
    time = waves["time"]
    window_late = time > late
    window_early = (time > early) & ~window_late
    gc_drift = float(np.mean(waves["v(gc)"][window_late]) - np.mean(waves["v(gc)"][window_early]))
    drift_db = 20 * math.log10(last / before)
    if abs(drift_db) > DRIFT_DB or abs(gc_drift) > DRIFT_V:
        raise BenchError(f"not settled (envelope {drift_db:+.3f} dB, gc {1e3 * gc_drift:+.1f} mV "
                         f"over the last {GROUP} periods)")
    return last, drift_db, gc_drift


def reference(point, corner, mim_extreme, workdir, generators=GENERATORS,
              periods=REFERENCE_PERIODS, supply=None):
    """Steady state with EN high from the start, held to the settling rule."""
    waves = simulate(deck(point, corner, mim_extreme, periods * PERIOD, 0.0, generators,
                          supply), workdir)
    try:
        last, drift_db, gc_drift = settled(waves)
    except BenchError as error:
        raise BenchError(f"{corner} {mim_extreme}: {error} after {periods} periods") from None
    late = waves["time"][-1] - GROUP * PERIOD
    window_late = waves["time"] > late
    fft = waveform.figures(waves, FREQUENCY, GROUP, study.LOAD, "v(out)", ("v(g)", "i(vg)"),
                           [("v(vdd)", "i(vdd)")])
    rows = stress.peaks(stress.devices(Path(workdir) / "bench.sp"), waves, start=late)
    worst = stress.worst(rows)
    return {"amplitude_v": last, "pout_dbm": fft["pout_fft_dbm"], "pdc_mw": fft["pdc_fft_mw"],
            "stress_ratio": worst.ratio, "stress_worst": f"{worst.device.name}.{worst.pair}",
            "gc_v": float(np.mean(waves["v(gc)"][window_late])),
            "gm_v": float(np.mean(waves["v(gm)"][window_late])),
            "drift_db": drift_db, "gc_drift_v": gc_drift}


def enable_run(point, corner, mim_extreme, workdir, generators=GENERATORS,
               window_ns=WINDOW_NS, reference_periods=REFERENCE_PERIODS,
               reference_generators=None):
    """Settle time and start-up stress of one corner and MIM extreme.
    reference_generators, where given, makes the settled reference in place
    of generators: a fault that slows the start-up alone keeps the steady
    state of the design, and its own reference would not settle."""
    workdir = Path(workdir)
    steady = reference(point, corner, mim_extreme, workdir / "reference",
                       reference_generators or generators, reference_periods)
    stop = EDGE + window_ns * 1e-9
    waves = simulate(deck(point, corner, mim_extreme, stop, EDGE, generators), workdir / "step")
    ends, amplitudes = envelope.envelope(waves["time"], waves["v(out)"], FREQUENCY, start=EDGE)
    found_settle = envelope.settle(ends, amplitudes, steady["amplitude_v"], EDGE)
    settle_ns, entered, span_ns = (found_settle.settle_ns, found_settle.entered,
                                   found_settle.window_ns)
    found = stress.devices(workdir / "step" / "bench.sp")
    rows = stress.peaks(found, waves, start=0.0)
    worst = stress.worst(rows)
    return {"corner": corner, "mim": mim_extreme, "settle_ns": settle_ns, "entered": entered,
            "window_ns": span_ns, "stress_ratio": worst.ratio,
            "stress_worst": f"{worst.device.name}.{worst.pair}", "reference": steady}


# ------------------------------------------------------------------------------
# Disabled stage, burst end and a late drive
# ------------------------------------------------------------------------------

OFF_PERIODS = 160           # EN low from the start
OFF_READ = 80               # periods averaged at the end
OFF_LIMIT_UA = 10.0
BURST_AFTER_NS = 500.0      # run after EN falls
QUIET_V = 0.02              # drain swing left at the end of a burst-end run
LATE_TIMES_NS = (300.0, 600.0, 800.0, 1100.0)   # drive on, off, on, end


def off_run(point, corner, workdir, generators=GENERATORS, forced=False):
    """Supply current and stress with EN low, the drive absent or forced."""
    stop = OFF_PERIODS * PERIOD
    text = deck(point, corner, "mim_low", stop, 1.0, generators, forced=forced,
                en_wave="0 0 1 0")
    waves = simulate(text, workdir)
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


def burst_run(point, corner, mim_extreme, workdir, generators=GENERATORS,
              settle_periods=REFERENCE_PERIODS):
    """EN falls with the drive present after a settled burst; stress until quiet."""
    fall = settle_periods * PERIOD
    stop = fall + BURST_AFTER_NS * 1e-9
    vdd = study.corner_values(corner)["vdd"]
    text = deck(point, corner, mim_extreme, stop, 1.0, generators,
                en_wave=f"0 {vdd} {fall:g} {vdd} {fall + 1e-9:g} 0")
    waves = simulate(text, workdir)
    time = waves["time"]
    rows = stress.peaks(stress.devices(Path(workdir) / "bench.sp"), waves, start=fall)
    worst = stress.worst(rows)
    tail = time > stop - 20 * PERIOD
    swing = float(np.ptp(waves["v(d)"][tail]))
    released = time[np.argmax((time > fall) & (waves["v(gm)"] < 0.5 * waves["v(gm)"][
        np.searchsorted(time, fall)]))]
    return {"corner": corner, "mim": mim_extreme, "stress_ratio": worst.ratio,
            "stress_worst": f"{worst.device.name}.{worst.pair}", "drain_swing_end_v": swing,
            "quiet": swing < QUIET_V, "lv_release_ns": (released - fall) * 1e9}


def late_run(point, corner, mim_extreme, workdir, generators=GENERATORS):
    """The drive applied after EN has settled, removed and applied again."""
    on, off, again, end = (value * 1e-9 for value in LATE_TIMES_NS)
    steady = reference(point, corner, mim_extreme, Path(workdir) / "reference", generators)
    text = deck(point, corner, mim_extreme, end, EDGE, generators,
                drive_wave=f"0 0 {on:g} 0 {on + 1e-9:g} 1 {off:g} 1 {off + 1e-9:g} 0 "
                           f"{again:g} 0 {again + 1e-9:g} 1")
    waves = simulate(text, Path(workdir) / "late")
    settles = []
    for start, stop in ((on, off), (again, end)):
        part = waves["time"] <= stop
        ends, amplitudes = envelope.envelope(waves["time"][part], waves["v(out)"][part],
                                             FREQUENCY, start=start)
        found = envelope.settle(ends, amplitudes, steady["amplitude_v"], start)
        settles.append((found.settle_ns, found.entered))
    rows = stress.peaks(stress.devices(Path(workdir) / "late" / "bench.sp"), waves, start=0.0)
    worst = stress.worst(rows)
    return {"corner": corner, "mim": mim_extreme, "settle_first_ns": settles[0][0],
            "settle_again_ns": settles[1][0], "entered": all(flag for _, flag in settles),
            "stress_ratio": worst.ratio, "stress_worst": f"{worst.device.name}.{worst.pair}"}


def _mode_job(arguments):
    mode, point, corner, mim_extreme, workdir, generators = arguments
    try:
        if mode == "off":
            return off_run(point, corner, workdir, generators, forced=mim_extreme == "forced")
        if mode == "burst":
            return burst_run(point, corner, mim_extreme, workdir, generators)
        return late_run(point, corner, mim_extreme, workdir, generators)
    except (BenchError, study.StudyError, stress.StressError, waveform.WaveformError,
            envelope.EnvelopeError) as error:
        return {"corner": corner, "mim": mim_extreme, "error": str(error)}


def in_window(level, window):
    low, high = window
    return low <= level <= high


def level_run(point, corner, supply, workdir, generators=GENERATORS):
    """Steady gate levels of one corner and supply against their windows."""
    steady = reference(point, corner, "mim_low", workdir, generators, supply=supply)
    return {"corner": corner, "vdd": supply, "gc_v": steady["gc_v"], "gm_v": steady["gm_v"],
            "gc_in": in_window(steady["gc_v"], HV_WINDOW),
            "gm_in": in_window(steady["gm_v"], LV_WINDOW),
            "pout_dbm": steady["pout_dbm"], "stress_ratio": steady["stress_ratio"],
            "stress_worst": steady["stress_worst"]}


def _level_job(arguments):
    point, corner, supply, workdir, generators = arguments
    try:
        return level_run(point, corner, supply, workdir, generators)
    except (BenchError, study.StudyError, stress.StressError, waveform.WaveformError) as error:
        return {"corner": corner, "vdd": supply, "error": str(error)}


def _job(arguments):
    point, corner, mim_extreme, workdir, generators, window_ns, reference_generators = arguments
    try:
        return enable_run(point, corner, mim_extreme, workdir, generators, window_ns,
                          reference_generators=reference_generators)
    except (BenchError, study.StudyError, stress.StressError, waveform.WaveformError,
            envelope.EnvelopeError) as error:
        return {"corner": corner, "mim": mim_extreme, "error": str(error)}


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def run_jobs(function, jobs, workers, out):
    """Every job in its own worker, the rows written to out as JSON."""
    with multiprocessing.get_context("fork").Pool(workers) as pool:
        rows = pool.map(function, jobs)
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(json.dumps(rows, indent=1) + "\n")
    return rows


def other_mode(point, args):
    jobs = [(args.mode, point, corner, mim_extreme,
             Path(args.workdir) / f"{args.mode}_{corner}_{mim_extreme}",
             Path(args.generators).resolve())
            for corner in args.corners.split(",") for mim_extreme in args.mims.split(",")]
    rows = run_jobs(_mode_job, jobs, args.workers, args.out)
    failed = False
    for row in rows:
        if "error" in row:
            print(f"{row['corner']:15s} {row['mim']:9s} error: {row['error']}")
            failed = True
        elif args.mode == "off":
            print(f"{row['corner']:15s} drive {row['drive']:7s} idd_ua {row['idd_ua']:8.3f}  "
                  f"stress {row['stress_ratio']:.3f} ({row['stress_worst']})  gc {row['gc_v']:.3f} V "
                  f"gm {row['gm_v']:.3f} V")
        elif args.mode == "burst":
            print(f"{row['corner']:15s} {row['mim']:9s} stress {row['stress_ratio']:.3f} "
                  f"({row['stress_worst']})  drain swing at the end {row['drain_swing_end_v']:.4f} V"
                  f"{'' if row['quiet'] else ' (not quiet)'}  lv gate released "
                  f"{row['lv_release_ns']:.1f} ns after EN")
        else:
            print(f"{row['corner']:15s} {row['mim']:9s} settle_ns {row['settle_first_ns']:.1f} and "
                  f"{row['settle_again_ns']:.1f}{'' if row['entered'] else ' (never in band)'}  "
                  f"stress {row['stress_ratio']:.3f} ({row['stress_worst']})")
    return 1 if failed else 0


def levels(point, args):
    names = list(study.CORNERS) + list(study.CROSSINGS)
    jobs = [(point, corner, supply, Path(args.workdir) / f"{corner}_{supply:.2f}",
             Path(args.generators).resolve()) for corner in names for supply in SUPPLIES]
    rows = run_jobs(_level_job, jobs, args.workers, args.out)
    failed = False
    for row in rows:
        if "error" in row:
            print(f"{row['corner']:15s} {row['vdd']:.2f} V error: {row['error']}")
            failed = True
            continue
        print(f"{row['corner']:15s} {row['vdd']:.2f} V  gc {row['gc_v']:.3f} V "
              f"{'in' if row['gc_in'] else 'OUT':3s}  gm {row['gm_v']:.3f} V "
              f"{'in' if row['gm_in'] else 'OUT':3s}  pout {row['pout_dbm']:.2f} dBm  stress "
              f"{row['stress_ratio']:.3f} ({row['stress_worst']})")
    return 1 if failed else 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="EN step of the output stage")
    parser.add_argument("out", help="JSON of every run")
    parser.add_argument("--point", default=str(POINT))
    parser.add_argument("--generators", default=str(GENERATORS))
    parser.add_argument("--corners", default="tt,ss_hot,ff_cold")
    parser.add_argument("--mims", default="mim_low,mim_high")
    parser.add_argument("--workdir", default="build/enable")
    parser.add_argument("--workers", type=int, default=6)
    parser.add_argument("--window-ns", type=float, default=WINDOW_NS, help="window after EN")
    parser.add_argument("--reference-generators", default=None,
                        help="generators of the settled reference, where a fault slows the "
                             "start-up alone (default: --generators)")
    parser.add_argument("--mode", choices=["step", "off", "burst", "late"], default="step",
                        help="EN step, disabled stage (--mims absent,forced for the drive), "
                             "burst end or late drive")
    parser.add_argument("--levels", action="store_true",
                        help="steady gate levels over the supply range at every corner and "
                             "crossing, in place of the EN step")
    args = parser.parse_args(argv)
    point = study.read_point(args.point)
    if args.levels:
        return levels(point, args)
    if args.mode != "step":
        return other_mode(point, args)
    jobs = [(point, corner, mim_extreme, Path(args.workdir) / f"{corner}_{mim_extreme}",
             Path(args.generators).resolve(), args.window_ns,
             Path(args.reference_generators).resolve() if args.reference_generators else None)
            for corner in args.corners.split(",") for mim_extreme in args.mims.split(",")]
    rows = run_jobs(_job, jobs, args.workers, args.out)
    failed = False
    for row in rows:
        if "error" in row:
            print(f"{row['corner']:15s} {row['mim']:9s} error: {row['error']}")
            failed = True
            continue
        ref = row["reference"]
        print(f"{row['corner']:15s} {row['mim']:9s} settle_ns {row['settle_ns']:7.1f}"
              f"{'' if row['entered'] else ' (never in band, window)'}  stress "
              f"{row['stress_ratio']:.3f} ({row['stress_worst']})  pout {ref['pout_dbm']:.2f} dBm "
              f"gc {ref['gc_v']:.3f} V gm {ref['gm_v']:.3f} V")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
