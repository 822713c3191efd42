#!/usr/bin/env python3
# ==============================================================================
# drive_bench.py   Drawn drive chain into the output stage
# ==============================================================================

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from spokelay import files, pool, precharge, settling, spectrum, stage, stress, waveform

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
SPUR_PERIODS = 320          # 131 ns, 7.7 MHz resolution
CLOCK_BAND = (100e6, 600e6)  # the pump's clock and its second harmonic on the lv gate
LV_DC_PARTS = ("xgen.xm4", "xgen.xm52")   # the lv gate's pull-down and shunt

# Figures of the cells' tables. The gate amplitudes are those of the
# operating point's acceptance: the ss_hot drive, and the ff_cold drive of
# its overdriven run.
REFLECTION_LIMIT_DB = -10.0
PREAMP_STRESS_LIMIT = 0.95
OVERDRIVE_STRESS_LIMIT = stage.STRESS_LIMIT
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

# a known ripple on the lv gate, for the output's sensitivity to it
INJECTION = """\
iclk  0    gm   sin(0 {current:.6g} {tone:.6g})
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
         generators=stage.GENERATORS, netlists=NETLISTS, enabled=True, initial=None,
         seed=None, inject=None):
    """The bench with EN high from the start, or low throughout; initial
    precharges the nodes, seed draws the kit's mismatch, and inject, a pair
    of Hz and A, drives a sine current into the lv gate."""
    netlists = Path(netlists)
    cells = {cell: netlists / f"{cell}.spice" for cell in CHAIN}
    for path in cells.values():
        if not path.is_file():
            raise BenchError(f"{path} is missing (make netlist)")
    chain = CHAIN_DECK.format(open_v=open_voltage(dbm), frequency=frequency,
                              source_ohm=SOURCE_OHM, **cells)
    if inject is not None:
        tone, current = inject
        if not (tone > 0 and current > 0):
            raise BenchError(f"injected tone {tone} Hz and {current} A must be positive")
        chain += INJECTION.format(tone=tone, current=current)
    return stage.bench(point, corner, mim_extreme, periods / frequency, 0.0, generators,
                       en_wave=None if enabled else "0 0 1 0", drive=chain,
                       names=names(generators, netlists),
                       step=1 / (frequency * STEPS_PER_PERIOD), title="drive bench",
                       initial=initial, seed=seed)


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
    spur = spur_figures(waves, frequency)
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
    } | spur


def spur_figures(waves, frequency):
    """The output's largest spur from 2.0 to 3.0 GHz and the lv gate's largest
    tone in the clock band, over the last SPUR_PERIODS."""
    time = waves["time"]
    start = time[-1] - SPUR_PERIODS / frequency
    try:
        spur = spectrum.largest_spur(time, waves["v(out)"], start, time[-1], frequency)
        tones, amplitude = spectrum.spectrum(time, waves["v(gm)"], start, time[-1],
                                             SPUR_PERIODS * 64, spectrum.PADDING)
    except spectrum.SpectrumError as error:
        raise BenchError(f"spur: {error}") from None
    band = (tones >= CLOCK_BAND[0]) & (tones <= CLOCK_BAND[1])
    index = np.flatnonzero(band)[np.argmax(amplitude[band])]
    clock = tones[index]

    # the two sidebands of that tone on the output
    output, level = spur["spectrum"]
    try:
        sideband = max(spectrum.tone(output, level, frequency + sign * clock, spur["resolution"])
                       for sign in (-1, 1))
    except spectrum.SpectrumError as error:
        raise BenchError(f"spur: {error}") from None
    return {"spur_dbc": spur["dbc"], "spur_mhz": spur["frequency"] / 1e6,
            "spur_resolution_mhz": spur["resolution"] / 1e6,
            "gm_clock_mv": 1e3 * float(amplitude[index]), "gm_clock_mhz": clock / 1e6,
            "clock_sideband_dbc": 20 * math.log10(sideband / spur["carrier"])}


def startup(waves, deck_path):
    """Start-up stress over the whole run: the worst pair, the worst PMOS pair
    and the worst pair of the lv gate's DC parts."""
    rows = stress.peaks(stress.devices(deck_path), waves, start=0.0)
    pmos = [row for row in rows if "pmos" in row.device.model]
    parts = [row for row in rows if row.device.name in LV_DC_PARTS]
    if not pmos or len({row.device.name for row in parts}) != len(LV_DC_PARTS):
        raise BenchError("the stress rows hold no PMOS or miss a DC part of the lv gate")
    worst, worst_pmos, worst_part = (stress.worst(found) for found in (rows, pmos, parts))
    return {"startup_stress": worst.ratio,
            "startup_worst": f"{worst.device.name}.{worst.pair}",
            "startup_pmos": worst_pmos.ratio,
            "startup_pmos_worst": f"{worst_pmos.device.name}.{worst_pmos.pair}",
            "lv_dc_stress": worst_part.ratio,
            "lv_dc_worst": f"{worst_part.device.name}.{worst_part.pair}"}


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
        window=GROUP, seed=None, inject=None):
    """One enabled run, its figures over the last window periods. precharged
    starts from the precharge table at the -5 dBm drive, a short run in place
    of a cold start, and initial from the given levels. keep, a list,
    receives the waveforms. A cold start also reads the start-up stress, and
    seed draws the kit's mismatch."""
    periods = FULL_PERIODS
    if precharged:
        if dbm != DRIVE_DBM:
            raise BenchError(f"the precharge table holds the {DRIVE_DBM:g} dBm drive only")
        initial = precharge.start(BENCH, corner, mim_extreme, frequency)
    if initial is not None:
        periods = SHORT_PERIODS
    if seed is not None and initial is not None:
        raise BenchError("a mismatch sample starts cold, never from precharged levels")
    text = deck(point, corner, mim_extreme, frequency, dbm, periods, generators, netlists,
                initial=initial, seed=seed, inject=inject)
    waves = stage.simulate(text, workdir)
    if keep is not None:
        keep.append(waves)
    row = measure(waves, frequency, Path(workdir) / "bench.sp", load_line(sizing), window)
    row["periods"], row["precharged"] = periods, initial is not None
    if initial is None:
        row.update(startup(waves, Path(workdir) / "bench.sp"))
    if seed is not None:
        row["seed"] = seed
    if inject is not None:
        row["inject_mhz"], row["inject_ua"] = inject[0] / 1e6, inject[1] * 1e6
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
    point, corner, mim_extreme, frequency, dbm, workdir, generators, netlists, precharged, \
        seed, inject = arguments
    try:
        if precharged == "make":
            return precharge_run(point, corner, mim_extreme, frequency, workdir, generators,
                                 netlists)
        if mim_extreme == "off":
            return off_run(point, corner, workdir, generators, netlists)
        return run(point, corner, mim_extreme, frequency, dbm, workdir, generators, netlists,
                   precharged=precharged, seed=seed, inject=inject)
    except (BenchError, stage.StageError, stress.StressError, waveform.WaveformError,
            precharge.PrechargeError) as error:
        row = {"corner": corner, "mim": mim_extreme, "frequency_mhz": frequency / 1e6,
               "drive_dbm": dbm, "error": str(error)}
        return row if seed is None else row | {"seed": seed}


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
    if spectrum.spur_misses(row["spur_dbc"]):
        found.append(f"spur {row['spur_dbc']:.1f} dBc at {row['spur_mhz']:.0f} MHz")
    if "seed" in row:
        found += stage.sample_misses(row)
    elif row.get("startup_stress", 0.0) > OVERDRIVE_STRESS_LIMIT:
        found.append(f"start-up stress {row['startup_stress']:.3f}")
    if not overdriven and row["corner"] == "ss_hot" and row["gate_v"] < GATE_LEAST_V:
        found.append(f"gate amplitude {row['gate_v']:.3f} V at ss_hot")
    if overdriven and row["corner"] == "ff_cold" and row["gate_v"] > GATE_MOST_V:
        found.append(f"gate amplitude {row['gate_v']:.3f} V at ff_cold, 1 dB more drive")
    return found


def injected(rows, jobs, args):
    """The runs again with a known ripple on the lv gate, and each run's spur
    against the one its own ripple gives on that sensitivity."""
    if not args.inject > 0:
        print(f"drive_bench: injected current {args.inject} uA must be positive", file=sys.stderr)
        return 1
    again, failed = [], False
    for row, job in zip(rows, jobs):
        print(line(row))
        if "error" in row:
            failed = True
            continue
        workdir = job[5].parent / (job[5].name + "_injected")
        again.append(job[:5] + (workdir,) + job[6:10]
                     + ((row["gm_clock_mhz"] * 1e6, args.inject * 1e-6),))
    if not again:
        return 1
    out = Path(args.out).with_name(Path(args.out).stem + "_injected.json")
    for row in pool.run_jobs(_job, again, out, args.workers):
        print(line(row))
        if "error" in row:
            failed = True
            continue
        plain = next(found for found in rows if "error" not in found
                     and (found["corner"], found["mim"], found["frequency_mhz"])
                     == (row["corner"], row["mim"], row["frequency_mhz"]))
        hand = spectrum.scaled_spur(row["clock_sideband_dbc"], row["gm_clock_mv"],
                                    plain["gm_clock_mv"])
        print(f"{row['corner']:15s} {row['mim']:9s} {row['frequency_mhz']:6.0f} MHz injected "
              f"{row['inject_ua']:.1f} uA at {row['inject_mhz']:.1f} MHz: lv gate "
              f"{row['gm_clock_mv']:.3f} mV, sideband {row['clock_sideband_dbc']:.1f} dBc; the "
              f"pump's {plain['gm_clock_mv']:.3f} mV gives {hand:.1f} dBc on it, the run reads "
              f"{plain['clock_sideband_dbc']:.1f} dBc at the clock and "
              f"{plain['spur_dbc']:.1f} dBc at {plain['spur_mhz']:.0f} MHz as its largest spur")
    return 1 if failed else 0


def seed_range(text):
    """Seeds of 'first-last', both included, or of one number."""
    try:
        first, _, last = text.partition("-")
        first, last = int(first), int(last or first)
    except ValueError:
        raise BenchError(f"seeds '{text}' must read first-last") from None
    if not 1 <= first <= last:
        raise BenchError(f"seeds '{text}' must run upwards from 1")
    return list(range(first, last + 1))


def spread(rows):
    """Extremes of the mismatch samples at each corner; an error row is named,
    never left out."""
    lines = []
    for corner in dict.fromkeys(row["corner"] for row in rows):
        found = [row for row in rows if row["corner"] == corner]
        failed = [row["seed"] for row in found if "error" in row]
        good = [row for row in found if "error" not in row]
        if not good:
            lines.append(f"{corner}: every sample failed")
            continue
        levels = np.array([row["gm_v"] for row in good])
        lines.append(
            f"{corner}: {len(good)} samples, lv gate {levels.min():.4f} to {levels.max():.4f} V "
            f"(sigma {1e3 * levels.std(ddof=1) if len(good) > 1 else 0.0:.1f} mV), hv gate "
            f"{min(row['gc_v'] for row in good):.4f} to {max(row['gc_v'] for row in good):.4f} V, "
            f"start-up stress {max(row['startup_stress'] for row in good):.3f} at most, "
            f"{sum(bool(misses(row)) for row in good)} outside"
            + (f", failed seeds {failed}" if failed else ""))
    return "\n".join(lines)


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
    if "seed" in row:
        return (f"{row['corner']:15s} seed {row['seed']:3d}  lv gate {row['gm_v']:.4f} V  "
                f"hv gate {row['gc_v']:.4f} V  start-up stress {row['startup_stress']:.3f} "
                f"({row['startup_worst']})  PMOS {row['startup_pmos']:.3f} "
                f"({row['startup_pmos_worst']})  lv DC parts {row['lv_dc_stress']:.3f}  "
                f"pout {row['pout_dbm']:.2f} dBm  pae {row['pae_pct']:.1f} %  spur "
                f"{row['spur_dbc']:.1f} dBc" + (f"  MISS {'; '.join(missed)}" if missed else ""))
    startup_words = (f"  start-up {row['startup_stress']:.3f} ({row['startup_worst']}), PMOS "
                     f"{row['startup_pmos']:.3f}, lv DC parts {row['lv_dc_stress']:.3f} "
                     f"({row['lv_dc_worst']})") if "startup_stress" in row else ""
    models = (f", model {row['model_gate_v']:.3f} V and {row['model_preamp_mw']:.2f} mW"
              f"{', departs' if row['departs'] else ''}") if "departs" in row else ""
    return (f"{row['corner']:15s} {row['mim']:9s} {row['frequency_mhz']:6.0f} MHz "
            f"{row['drive_dbm']:+.2f} dBm  gate {row['gate_v']:.3f} V (peak "
            f"{row['gate_peak_v']:.3f}{models})  preamp {row['preamp_mw']:.2f} mW  "
            f"s11 {row['input_db']:.1f} dB  "
            f"interstage {row['interstage_db']:.1f} dB  pout {row['pout_dbm']:.2f} dBm  "
            f"gain {row['gain_db']:.2f} dB  pae {row['pae_pct']:.1f} %  stress "
            f"{row['stress_ratio']:.3f} ({row['stress_worst']})  preamp {row['preamp_stress']:.3f} "
            f"({row['preamp_worst']})  spur {row['spur_dbc']:.1f} dBc at {row['spur_mhz']:.0f} "
            f"MHz, lv gate {row['gm_clock_mv']:.3f} mV at {row['gm_clock_mhz']:.0f} MHz "
            f"({row['clock_sideband_dbc']:.1f} dBc)"
            + startup_words + (f"  MISS {'; '.join(missed)}" if missed else ""))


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
    parser.add_argument("--seeds", default=None,
                        help="first-last: cold EN steps at the -5 dBm drive with the kit's "
                             "mismatch drawn at each seed, in place of the drive levels")
    parser.add_argument("--inject", type=float, default=None, metavar="UA",
                        help="the output's sensitivity to the lv gate: each run again with "
                             "a sine of this many uA into the lv gate at the clock frequency "
                             "that the run reads there, and the spur that the run's own "
                             "ripple gives on that sensitivity")
    args = parser.parse_args(argv)
    seeds = [None]
    if args.seeds is not None:
        try:
            seeds = seed_range(args.seeds)
        except BenchError as error:
            print(f"drive_bench: {error}", file=sys.stderr)
            return 1
        if args.precharged or args.off or args.reflection or args.precharge:
            print("drive_bench: --seeds runs cold EN steps alone", file=sys.stderr)
            return 1
        args.drives = f"{DRIVE_DBM:g}"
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
             Path(args.workdir) / (f"{corner}_{mim_extreme}_{frequency / 1e6:.0f}_{dbm:+.2f}"
                                   + ("" if seed is None else f"_seed{seed}")),
             Path(args.generators).resolve(), Path(args.netlists).resolve(),
             "make" if args.precharge else args.precharged, seed, None)
            for corner in args.corners.split(",") for mim_extreme in args.mims.split(",")
            for frequency, dbm in cases for seed in seeds]
    rows = pool.run_jobs(_job, jobs, args.out, args.workers)
    if args.inject is not None:
        return injected(rows, jobs, args)
    if args.precharge:
        return precharge.report(rows, "benches/drive/drive_bench.py --precharge")
    failed = False
    for row in rows:
        print(line(row))
        failed = failed or "error" in row
    if args.seeds is not None:
        print(spread(rows))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
