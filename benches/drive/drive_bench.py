#!/usr/bin/env python3
# ==============================================================================
# drive_bench.py   Drawn drive chain into the output stage
# ==============================================================================

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from spokelay import files, pool, precharge, settling, stage, stress, waveform

NETLISTS = stage.NETLISTS
CHAIN = ("input_match", "preamplifier", "interstage_match")
SIZING_TABLE = stage.PROJECT / "design/classe_pa/sizing_table.toml"
SOURCE_OHM = 50.0
DRIVE_DBM = -5.0
OVERDRIVE_DB = 1.0
BAND_MHZ = (2402.0, 2441.0, 2480.0)
STEPS_PER_PERIOD = 100
FULL_PERIODS = 2400         # cold start
SHORT_PERIODS = 400         # precharged start
GROUP = settling.GROUP
BENCH = "drive"

# Figures of the cells' tables. The gate amplitudes are those of the
# operating point's acceptance: the ss_hot drive, and the ff_cold drive of
# its overdriven run.
REFLECTION_LIMIT_DB = -10.0
PREAMP_STRESS_LIMIT = 0.95
OVERDRIVE_STRESS_LIMIT = 1.0
NOMINAL_GATE_V = stage.read_point()["vg_amp"]
GATE_LEAST_V = stage.DRIVE_SPREAD["ss_hot"] * NOMINAL_GATE_V
GATE_MOST_V = stage.OVERDRIVE * stage.DRIVE_SPREAD["ff_cold"] * NOMINAL_GATE_V

# The operating point's model: the gate amplitude of each corner, and the
# preamplifier power that the acceptance run of point D on the refitted
# spiral model gave (study.py accept, 200 periods), in mW by corner and MIM.
MODEL_SPREAD = stage.DRIVE_SPREAD
MODEL_PREAMP_MW = {
    ("tt", "mim_low"): 5.676,      ("tt", "mim_high"): 5.270,
    ("ss_hot", "mim_low"): 5.908,  ("ss_hot", "mim_high"): 5.559,
    ("ff_cold", "mim_low"): 5.341, ("ff_cold", "mim_high"): 4.882,
}
MODEL_POWER_SHARE = 0.10    # relative difference that sends the point back
MODEL_AMPLITUDE_V = 0.05


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
# The drive chain takes the place of the stand-in drive of the enable bench.
# The preamplifier's cascode gate is the lv gate GM, and its bias follows the
# enable-path filter's output EBIAS. Three 0 V sources sense the preamplifier's
# supply, the interstage's drain feed and the drain current into the
# interstage.

CHAIN_DECK = """\
* drive chain from a 50 ohm source
.include {input_match}
.include {preamplifier}
.include {interstage_match}
vsrc  rs   0    sin(0 {open_v} {frequency})
rsrc  rs   rfin {source_ohm}
xin   rfin ga vb 0 input_match
vpre  vdd  vdp  0
xpre  vdp  ebias ga vb gm pd vgb 0 preamplifier
vpd   pd   pdi  0
vint  vdd  vdi  0
xint  vdi  pdi g vgb 0 interstage_match
"""

CHAIN_VECTORS = ["v(rfin)", "i(vsrc)", "v(ga)", "v(vb)", "v(pd)", "i(vpd)", "v(vgb)",
                 "i(vpre)", "i(vint)"]
PREAMP_PORTS = {"VDD": "vdp", "EBIAS": "ebias", "GA": "ga", "VB": "vb", "GM": "gm", "PD": "pd",
                "VGB": "vgb", "VSS": "0"}


def open_voltage(dbm, source_ohm=SOURCE_OHM):
    """Open-circuit amplitude of a source of the given available power."""
    if not source_ohm > 0:
        raise BenchError(f"source resistance {source_ohm} must be positive")
    return 2 * math.sqrt(2 * source_ohm * 1e-3 * 10 ** (dbm / 10))


def load_line(path=SIZING_TABLE):
    """Drain load of the interstage from the sizing table."""
    table = files.load_toml(path, BenchError, "sizing table").get("interstage", {})
    if "load_line_ohm" not in table:
        raise BenchError(f"{path}: [interstage] must hold load_line_ohm")
    return table["load_line_ohm"]


def names(generators, netlists):
    base = [name for name in stage.VECTORS if name != "i(vg)"] + CHAIN_VECTORS
    netlists = Path(netlists)
    cells = [(netlists / "input_match.spice", "xin", None),
             (netlists / "preamplifier.spice", "xpre", PREAMP_PORTS),
             (netlists / "interstage_match.spice", "xint", None)]
    return stage.vectors(generators, base, cells)


def deck(point, corner, mim_extreme, frequency, dbm, periods=FULL_PERIODS,
         generators=stage.GENERATORS, netlists=NETLISTS, enabled=True, initial=None):
    """The bench with EN high from the start, or low throughout; initial
    precharges the nodes."""
    netlists = Path(netlists)
    cells = {cell: netlists / f"{cell}.spice" for cell in CHAIN}
    for path in cells.values():
        if not path.is_file():
            raise BenchError(f"{path} is missing (make netlist)")
    chain = CHAIN_DECK.format(open_v=open_voltage(dbm), frequency=frequency,
                              source_ohm=SOURCE_OHM, **cells)
    return stage.bench(point, corner, mim_extreme, periods / frequency, 0.0, generators,
                       en_wave=None if enabled else "0 0 1 0", drive=chain,
                       names=names(generators, netlists),
                       step=1 / (frequency * STEPS_PER_PERIOD), title="drive bench",
                       initial=initial)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def delivered_mw(voltage, current):
    """Mean power of peak phasors, current into the load, in mW."""
    return 0.5e3 * (voltage * np.conj(current)).real


def measure(waves, frequency, deck_path, load_ohm, periods=GROUP):
    """Every figure of one run over its last periods."""
    try:
        rule = settling.settled(waves, frequency)
    except settling.SettlingError as error:
        raise BenchError(str(error)) from None
    start = waves["time"][-1] - periods / frequency
    window = waves["time"] >= start

    def phasor(name):
        return waveform.phasor(waves, name, start, periods, frequency)

    def supply_mw(current):
        return 1e3 * waveform.average_power(waves, "v(vdd)", current, waveform.AMMETER, start,
                                            periods, frequency)

    fft = waveform.figures_between(waves, frequency, start, waves["time"][-1], stage.LOAD,
                                   "v(out)", ("v(rfin)", "i(vsrc)"), [("v(vdd)", "i(vdd)")])
    z_in = waveform.impedance(waves, "v(rfin)", "i(vsrc)", waveform.SOURCE, start, periods,
                              frequency)
    z_pd = waveform.impedance(waves, "v(pd)", "i(vpd)", waveform.AMMETER, start, periods, frequency)
    drive_mw = delivered_mw(phasor("v(pd)"), phasor("i(vpd)"))
    rows = stress.peaks(stress.devices(deck_path), waves, start=start)
    preamp = [row for row in rows if row.device.name.startswith("xpre.")]
    if not preamp:
        raise BenchError("no preamplifier MOS in the stress rows")
    worst, worst_preamp = stress.worst(rows), stress.worst(preamp)
    pout_mw = 10 ** (fft["pout_fft_dbm"] / 10)
    pin_mw = 10 ** (fft["pin_fft_dbm"] / 10)
    gate = waves["v(g)"][window]
    first, second = waveform.amplitudes(waveform.resample(waves, "v(g)", start, periods, frequency),
                                        periods)
    return {
        "gate_v": abs(phasor("v(g)")), "gate_h2_dbc": 20 * math.log10(second / first),
        "preamp_gate_v": abs(phasor("v(ga)")), "gate_peak_v": float(np.max(gate)),
        "gate_low_v": float(np.min(gate)), "gate_dc_v": float(np.mean(gate)),
        "drain_v": abs(phasor("v(pd)")), "drain_peak_v": float(np.max(waves["v(pd)"][window])),
        "input_db": waveform.reflection_db(waveform.reflection(z_in, SOURCE_OHM)),
        "input_ohm": [z_in.real, z_in.imag],
        "interstage_db": waveform.reflection_db(waveform.reflection(z_pd, load_ohm)),
        "interstage_ohm": [z_pd.real, z_pd.imag],
        "drive_mw": drive_mw, "preamp_mw": supply_mw("i(vpre)") + supply_mw("i(vint)"),
        "pout_dbm": fft["pout_fft_dbm"], "pin_dbm": fft["pin_fft_dbm"],
        "gain_db": fft["pout_fft_dbm"] - fft["pin_fft_dbm"], "pdc_mw": fft["pdc_fft_mw"],
        "pae_pct": 100 * (pout_mw - pin_mw) / fft["pdc_fft_mw"], "h2_dbc": fft["h2_fft_dbc"],
        "stress_ratio": worst.ratio, "stress_worst": f"{worst.device.name}.{worst.pair}",
        "preamp_stress": worst_preamp.ratio,
        "preamp_worst": f"{worst_preamp.device.name}.{worst_preamp.pair}",
        "gc_v": float(np.mean(waves["v(gc)"][window])),
        "gm_v": float(np.mean(waves["v(gm)"][window])),
        "drift_db": rule["drift_db"], "gc_drift_v": rule["gate_drift_v"],
        "remaining_db": rule["remaining_db"], "remaining_gc_v": rule["remaining_v_gc"],
        "remaining_gm_v": rule["remaining_v_gm"],
    }


def model(corner, mim_extreme, point):
    """Gate amplitude and preamplifier power of the operating point's model."""
    if (corner, mim_extreme) not in MODEL_PREAMP_MW:
        raise BenchError(f"the model holds no preamplifier power at {corner} {mim_extreme}")
    return {"model_gate_v": point["vg_amp"] * MODEL_SPREAD[corner],
            "model_preamp_mw": MODEL_PREAMP_MW[(corner, mim_extreme)]}


def against_model(row):
    """True where the drawn chain departs from the model past its margins."""
    power = abs(row["preamp_mw"] / row["model_preamp_mw"] - 1) > MODEL_POWER_SHARE
    amplitude = abs(row["gate_v"] - row["model_gate_v"]) > MODEL_AMPLITUDE_V
    return bool(power or amplitude)


def run(point, corner, mim_extreme, frequency, dbm, workdir, generators=stage.GENERATORS,
        netlists=NETLISTS, sizing=SIZING_TABLE, precharged=False, initial=None, keep=None,
        window=GROUP):
    """One enabled run, its figures over the last window periods. precharged
    starts from the precharge table at the -5 dBm drive, a short run in place
    of a cold start, and initial from the given levels. keep, a list,
    receives the waveforms."""
    periods = FULL_PERIODS
    if precharged:
        if dbm != DRIVE_DBM:
            raise BenchError(f"the precharge table holds the {DRIVE_DBM:g} dBm drive only")
        initial = precharge.start(BENCH, corner, mim_extreme, frequency)
    if initial is not None:
        periods = SHORT_PERIODS
    text = deck(point, corner, mim_extreme, frequency, dbm, periods, generators, netlists,
                initial=initial)
    waves = stage.simulate(text, workdir)
    if keep is not None:
        keep.append(waves)
    row = measure(waves, frequency, Path(workdir) / "bench.sp", load_line(sizing), window)
    row["periods"], row["precharged"] = periods, initial is not None
    if (dbm == DRIVE_DBM and frequency == stage.FREQUENCY
            and (corner, mim_extreme) in MODEL_PREAMP_MW):
        row.update(model(corner, mim_extreme, point))
        row["departs"] = against_model(row)
    return {"corner": corner, "mim": mim_extreme, "frequency_mhz": frequency / 1e6,
            "drive_dbm": dbm} | row


def off_run(point, corner, workdir, generators=stage.GENERATORS, netlists=NETLISTS):
    """Supply current with EN low and the -5 dBm drive at RFIN."""
    frequency = stage.FREQUENCY
    text = deck(point, corner, "mim_low", frequency, DRIVE_DBM, stage.OFF_PERIODS,
                generators, netlists, enabled=False)
    waves = stage.simulate(text, workdir)
    start = waves["time"][-1] - stage.OFF_READ / frequency
    idd_ua = 1e6 * waveform.average_power(waves, "v(vdd)", "i(vdd)", waveform.SOURCE, start,
                                          stage.OFF_READ, frequency) \
        / stage.corner_values(corner)["vdd"]
    rows = stress.peaks(stress.devices(Path(workdir) / "bench.sp"), waves, start=0.0)
    worst = stress.worst(rows)
    return {"corner": corner, "mim": "mim_low", "frequency_mhz": frequency / 1e6,
            "drive_dbm": DRIVE_DBM, "off": True, "idd_ua": idd_ua,
            "gate_v": abs(waveform.phasor(waves, "v(g)", start, stage.OFF_READ, frequency)),
            "stress_ratio": worst.ratio, "stress_worst": f"{worst.device.name}.{worst.pair}"}


PRECHARGE_DB = ("pout_dbm", "gain_db", "input_db", "interstage_db")
PRECHARGE_V = ("gate_v", "gc_v", "gm_v")
PRECHARGE_RATIOS = ("stress_ratio", "preamp_stress")


def precharge_run(point, corner, mim_extreme, frequency, workdir, generators=stage.GENERATORS,
                  netlists=NETLISTS):
    """Precharge levels of one corner and frequency from a cold run and a probe
    run, and the short form's figures against the cold run's."""
    workdir = Path(workdir)
    kept = []
    full = run(point, corner, mim_extreme, frequency, DRIVE_DBM, workdir / "full", generators,
               netlists, keep=kept, window=precharge.COMPARED)
    level = precharge.settled_levels(kept[0], frequency)
    probe = stage.simulate(deck(point, corner, mim_extreme, frequency, DRIVE_DBM,
                                precharge.PROBE, generators, netlists, initial=level),
                           workdir / "probe")
    initial = precharge.started(level, probe, frequency)
    short = run(point, corner, mim_extreme, frequency, DRIVE_DBM, workdir / "short",
                generators, netlists, initial=initial, window=precharge.COMPARED)
    rows, misses = precharge.compare(full, short, PRECHARGE_DB, PRECHARGE_V, PRECHARGE_RATIOS)
    return {"corner": corner, "mim": mim_extreme,
            "key": precharge.key(BENCH, corner, mim_extreme, frequency), "levels": initial,
            "comparison": rows, "misses": misses}


def _job(arguments):
    point, corner, mim_extreme, frequency, dbm, workdir, generators, netlists, precharged = \
        arguments
    try:
        if precharged == "make":
            return precharge_run(point, corner, mim_extreme, frequency, workdir, generators,
                                 netlists)
        if mim_extreme == "off":
            return off_run(point, corner, workdir, generators, netlists)
        return run(point, corner, mim_extreme, frequency, dbm, workdir, generators, netlists,
                   precharged=precharged)
    except (BenchError, stage.StageError, stress.StressError, waveform.WaveformError,
            precharge.PrechargeError) as error:
        return {"corner": corner, "mim": mim_extreme, "frequency_mhz": frequency / 1e6,
                "drive_dbm": dbm, "error": str(error)}


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def misses(row):
    """Rows of the cells' tables that one run misses."""
    found = []
    if row["input_db"] > REFLECTION_LIMIT_DB:
        found.append(f"input reflection {row['input_db']:.1f} dB")
    if row["interstage_db"] > REFLECTION_LIMIT_DB:
        found.append(f"interstage reflection {row['interstage_db']:.1f} dB")
    overdriven = row["drive_dbm"] > DRIVE_DBM
    limit = OVERDRIVE_STRESS_LIMIT if overdriven else PREAMP_STRESS_LIMIT
    if row["preamp_stress"] > limit:
        found.append(f"preamplifier stress {row['preamp_stress']:.3f}")
    if row["stress_ratio"] > OVERDRIVE_STRESS_LIMIT:
        found.append(f"stress {row['stress_ratio']:.3f}")
    if not overdriven and row["corner"] == "ss_hot" and row["gate_v"] < GATE_LEAST_V:
        found.append(f"gate amplitude {row['gate_v']:.3f} V at ss_hot")
    if overdriven and row["corner"] == "ff_cold" and row["gate_v"] > GATE_MOST_V:
        found.append(f"gate amplitude {row['gate_v']:.3f} V at ff_cold, 1 dB more drive")
    return found


def line(row):
    if row.get("off"):
        return (f"{row['corner']:15s} EN low    {row['drive_dbm']:+.2f} dBm  idd_ua "
                f"{row['idd_ua']:8.3f}  gate {1e3 * row['gate_v']:.2f} mV  stress "
                f"{row['stress_ratio']:.3f} ({row['stress_worst']})"
                + ("  MISS off current" if row["idd_ua"] > stage.OFF_LIMIT_UA else ""))
    if "error" in row:
        return (f"{row['corner']:15s} {row['mim']:9s} {row['frequency_mhz']:6.0f} MHz "
                f"{row['drive_dbm']:+.2f} dBm error: {row['error']}")
    missed = misses(row)
    models = (f", model {row['model_gate_v']:.3f} V and {row['model_preamp_mw']:.2f} mW"
              f"{', departs' if row['departs'] else ''}") if "departs" in row else ""
    return (f"{row['corner']:15s} {row['mim']:9s} {row['frequency_mhz']:6.0f} MHz "
            f"{row['drive_dbm']:+.2f} dBm  gate {row['gate_v']:.3f} V (peak "
            f"{row['gate_peak_v']:.3f}{models})  preamp {row['preamp_mw']:.2f} mW  "
            f"s11 {row['input_db']:.1f} dB  "
            f"interstage {row['interstage_db']:.1f} dB  pout {row['pout_dbm']:.2f} dBm  "
            f"gain {row['gain_db']:.2f} dB  pae {row['pae_pct']:.1f} %  stress "
            f"{row['stress_ratio']:.3f} ({row['stress_worst']})  preamp {row['preamp_stress']:.3f} "
            f"({row['preamp_worst']})" + (f"  MISS {'; '.join(missed)}" if missed else ""))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Drawn drive chain into the output stage")
    parser.add_argument("out", help="JSON of every run")
    parser.add_argument("--point", default=str(stage.POINT))
    parser.add_argument("--generators", default=str(stage.GENERATORS))
    parser.add_argument("--netlists", default=str(NETLISTS))
    parser.add_argument("--corners", default="tt,ss_hot,ff_cold")
    parser.add_argument("--mims", default="mim_low,mim_high")
    parser.add_argument("--workdir", default="build/drive")
    parser.add_argument("--workers", type=int, default=None,
                        help="at most this many runs at once (default: the cores this "
                             "process may use)")
    parser.add_argument("--precharged", action="store_true",
                        help=f"steady states from the precharge table, {SHORT_PERIODS} periods "
                             f"in place of {FULL_PERIODS} from a cold start")
    parser.add_argument("--drives", default=f"{DRIVE_DBM:g},{DRIVE_DBM + OVERDRIVE_DB:g}",
                        help="available drive levels at 2.45 GHz, dBm")
    parser.add_argument("--off", action="store_true",
                        help="EN low with the -5 dBm drive at RFIN, mim_low, in place of the "
                             "enabled runs")
    parser.add_argument("--reflection", action="store_true",
                        help="the three band frequencies at the -5 dBm drive, in place of "
                             "the drive levels at 2.45 GHz")
    parser.add_argument("--precharge", action="store_true",
                        help="precharge levels of the three band frequencies at the -5 dBm "
                             "drive from cold runs, written to the precharge table, and the "
                             "short form against the cold one")
    args = parser.parse_args(argv)
    try:
        point = stage.read_point(args.point)
    except stage.StageError as error:
        print(f"drive_bench: {error}", file=sys.stderr)
        return 1
    if args.off:
        args.mims = "off"
        cases = [(stage.FREQUENCY, DRIVE_DBM)]
    elif args.reflection or args.precharge:
        cases = [(frequency * 1e6, DRIVE_DBM) for frequency in BAND_MHZ]
    else:
        cases = [(stage.FREQUENCY, float(dbm)) for dbm in args.drives.split(",")]
    jobs = [(point, corner, mim_extreme, frequency, dbm,
             Path(args.workdir) / f"{corner}_{mim_extreme}_{frequency / 1e6:.0f}_{dbm:+.2f}",
             Path(args.generators).resolve(), Path(args.netlists).resolve(),
             "make" if args.precharge else args.precharged)
            for corner in args.corners.split(",") for mim_extreme in args.mims.split(",")
            for frequency, dbm in cases]
    rows = pool.run_jobs(_job, jobs, args.out, args.workers)
    if args.precharge:
        return precharge.report(rows, "benches/drive/drive_bench.py --precharge")
    failed = False
    for row in rows:
        print(line(row))
        failed = failed or "error" in row
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
