#!/usr/bin/env python3
# ==============================================================================
# study.py   Output-stage operating point over corners and MIM extremes
# ==============================================================================

import argparse
import json
import math
import multiprocessing
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from spokelay import inductor, pool, stage, stress, waveform
from spokelay.stage import (CORNERS, CROSSINGS, FREQUENCY, LOAD, MIM_EXTREMES,
                            MODELS, OVERDRIVE, PERIOD, STRAP_AF_PER_UM, StageError,
                            corner_values, read_point, spiral_geometry, write_point)

INPUT_MW = 10 ** (-5 / 10)          # -5 dBm available drive
PREAMP_MW = 8.0                     # preamplifier and bias budget


TM2_TC = 3800e-6


# ------------------------------------------------------------------------------
# Provisional spiral model
# ------------------------------------------------------------------------------
# Square spiral on TopMetal2, 2 um space, modified Wheeler inductance solved
# for the inner diameter. Substrate loss and oxide capacitance are left out
# until the inductor model exists. The DC feed gets a wider track for its DC.

SPIRAL_SPACE = 2e-6
TRACK = {"feed": 20e-6, "output": 15e-6, "signal": 10e-6}
TM2_THICKNESS = 3e-6
MU0 = 4e-7 * math.pi


def wheeler(turns, inner, width):
    outer = inner + 2 * turns * width + 2 * (turns - 1) * SPIRAL_SPACE
    average = (inner + outer) / 2
    fill = (outer - inner) / (outer + inner)
    return 2.34 * MU0 * turns ** 2 * average / (1 + 2.75 * fill), 4 * turns * average


def spiral_resistance(inductance, corner, track="signal"):
    """Series resistance at 2.45 GHz of a spiral of the given inductance."""
    width = TRACK[track]
    if not inductance > 0:
        raise StageError(f"spiral inductance {inductance} must be positive")
    turns = 1.5 if inductance < 1e-9 else 2.5 if inductance < 4e-9 else 3.5
    low, high = 1e-6, 1e-3
    for _ in range(80):
        middle = (low + high) / 2
        if wheeler(turns, middle, width)[0] < inductance:
            low = middle
        else:
            high = middle
    length = wheeler(turns, low, width)[1]
    sheet = corner_values(corner)["tm2"] * 1e-3 * (1 + TM2_TC * (corner_values(corner)["temp"] - 27))
    depth = math.sqrt(sheet * TM2_THICKNESS / (math.pi * FREQUENCY * MU0))
    ratio = TM2_THICKNESS / (2 * depth)
    skin = ratio / (1 - math.exp(-ratio)) if ratio > 0.01 else 1.0
    return sheet * length / width * skin


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

DECK = """\
* classe_pa output stage study, {corner}, MIM x{mim}
.lib cornerMOSlv.lib {mos}
.lib cornerMOShv.lib {mos}
.lib cornerDIO.lib {dio}
.temp {temp}

vdd   vdd 0 {vdd}
vg    g   0 sin({vg_bias} {vg_amp} {frequency})

{stack}

* DC feed and shunt capacitor
lfeed vdd f1 {l_feed}
rfeed f1  d  {r_feed}
csh   d   0  {c_shunt}

* series resonator folded into an L match to the load
l0    d   s1 {l0}
r0    s1  s2 {r_l0}
c0    s2  out {c0}
cout  out 0  {c_out}
rload out 0  {load}

{cascode_bias}

{initial}
.options reltol=1e-3 method=gear
.tran {step} {stop} {start} {step}

.control
set wr_vecnames
set wr_singlescale
option numdgt=7
run
wrdata waves.txt {vectors}
.endc
.end
"""

VECTORS = ["v(d)", "v(mid)", "v(g)", "v(gc)"]


def network(point, corner, mim):
    """Element values of a point at one corner and MIM extreme."""
    values = dict(point)
    scale = MIM_EXTREMES[mim]
    rppd = corner_values(corner)["rppd"] / 260.0
    values.update(
        ng_sw=int(round(point["w_sw"] / 5.0)), ng_cas=int(round(point["w_cas"] / 5.0)),
        c_strap_d=STRAP_AF_PER_UM * 1e-18 * point["w_cas"],
        c_strap_m=STRAP_AF_PER_UM * 1e-18 * point["w_sw"],
        r_feed=spiral_resistance(point["l_feed"], corner, "feed"),
        r_l0=spiral_resistance(point["l0"], corner, "output"),
        c_shunt=point["c_shunt"] * scale, c0=point["c0"] * scale,
        c_out=point["c_out"] * scale, c_mid=point.get("c_mid", 1e-15) * scale,
        c_b=point["c_b"] * scale,
    )
    if point.get("bias", "lifted") == "rectifier":
        values.update(r_rect=point["r_rect"] * rppd, r_up=point["r_up"] * rppd)
    else:
        values.update(r_gc=point.get("r_gc", 2000.0), gc_start=point["v_gc"])
    return values


RECTIFIER = """\
* cascode gate: drain rectified by a Schottky through rppd, bypass, bleed to VDD
xrect d   k1  0  schottky_nbl1 nx={rect_n} ny=1
rrect k1  gc {r_rect}
rup   vdd gc {r_up}
cb    gc  0  {c_b}"""

LIFTED = """\
* cascode gate: ideal lifted bias through a resistor, bypass to ground
vgc   bgc 0  {v_gc}
rgc   bgc gc {r_gc}
cb    gc  0  {c_b}"""


TWO = """\
* switch under its cascode, strap capacitance of the plan
xsw   mid g  0   0   sg13_lv_nmos w={w_sw}u l=0.13u ng={ng_sw}
vid   d   dcas 0
xcas  dcas gc mid mid sg13_hv_nmos w={w_cas}u l=0.45u ng={ng_cas}
cstd  d   0 {c_strap_d}
cstm  mid 0 {c_strap_m}
cmid  mid 0 {c_mid}"""

THREE = """\
* switch, middle cascode and hv cascode, each upper body on its source
xsw   mid g  0   0   sg13_lv_nmos w={w_sw}u l=0.13u ng={ng_sw}
xmc   mid2 gm mid mid {middle} w={w_mid}u l={l_mid}u ng={ng_mid}
vid   d   dcas 0
xcas  dcas gc mid2 mid2 sg13_hv_nmos w={w_cas}u l=0.45u ng={ng_cas}
cstd  d   0 {c_strap_d}
cstm  mid 0 {c_strap_m}
cstm2 mid2 0 {c_strap_m2}
vgm   bgm 0  {v_gm}
rgm   bgm gm {r_gc}
cbm   gm  0  {c_bm}"""


def deck(point, corner, mim, periods, kept):
    values = network(point, corner, mim)
    if point.get("stack", "two") == "three":
        middle = point.get("middle", "sg13_hv_nmos")
        values.update(middle=middle, l_mid=0.45 if middle == "sg13_hv_nmos" else 0.13,
                      ng_mid=int(round(point["w_mid"] / 5.0)),
                      c_strap_m2=STRAP_AF_PER_UM * 1e-18 * point["w_mid"],
                      c_bm=point["c_bm"] * MIM_EXTREMES[mim])
        values.setdefault("r_gc", 2000.0)
        values["stack"] = THREE.format(**values)
    else:
        values["stack"] = TWO.format(**values)
    vectors = ["v(d)", "v(dcas)", "v(mid)", "v(g)", "v(gc)", "v(out)", "v(vdd)", "i(vdd)",
               "i(vg)", "i(vid)"]
    initial = [f"v(gc)={values['gc_start']}"]
    if point.get("stack", "two") == "three":
        vectors += ["v(mid2)", "v(gm)"]
        initial.append(f"v(gm)={point['v_gm']}")
    values["vectors"] = " ".join(vectors)
    values["initial"] = ".ic " + " ".join(initial)
    template = RECTIFIER if point.get("bias", "lifted") == "rectifier" else LIFTED
    values["cascode_bias"] = template.format(**values)
    step = PERIOD / 200
    return DECK.format(corner=corner, mim=MIM_EXTREMES[mim], frequency=FREQUENCY, load=LOAD,
                       step=step, stop=periods * PERIOD, start=(periods - kept) * PERIOD,
                       mos=CORNERS[corner]["mos"], dio=CORNERS[corner]["dio"],
                       temp=CORNERS[corner]["temp"], **values)


# ------------------------------------------------------------------------------
# One run
# ------------------------------------------------------------------------------

MEASURED = 8       # periods read
GROUP = 8          # periods of each drift group


def run(point, corner, mim, workdir, periods):
    """Figures of one point at one corner and MIM extreme."""
    workdir = Path(workdir)
    full = point.get("bench") == "full"
    text = (full_deck if full else deck)(point, corner, mim, periods, 2 * GROUP)
    waves = stage.simulate(text, workdir, "stage.sp")

    # power figures over the last periods
    fft = waveform.figures(waves, FREQUENCY, MEASURED, LOAD, "v(out)", ("v(g)", "i(vg)"),
                           [("v(vdd)", "i(vdd)")])
    pout_mw = 10 ** (fft["pout_fft_dbm"] / 10)
    pdc_mw = fft["pdc_fft_mw"]
    pae = 100 * (pout_mw - INPUT_MW) / (pdc_mw + PREAMP_MW)

    # drift of the cascode gate between the two last groups
    time = waves["time"]
    stop = time[-1]
    late = (time > stop - GROUP * PERIOD)
    early = (time > stop - 2 * GROUP * PERIOD) & ~late
    gc_drift = float(np.mean(waves["v(gc)"][late]) - np.mean(waves["v(gc)"][early]))

    # stress over the measured periods, every terminal pair
    found = stress.devices(workdir / "stage.sp")
    rows = stress.peaks(found, waves, start=stop - MEASURED * PERIOD)
    worst = stress.worst(rows)
    pairs = {f"{row.device.name}.{row.pair}": round(row.ratio, 4) for row in rows}
    window = time > stop - MEASURED * PERIOD
    uniform = waveform.resample(waves, "i(vid)", stop - MEASURED * PERIOD, MEASURED, FREQUENCY)
    gate = waveform.resample(waves, "i(vg)", stop - MEASURED * PERIOD, MEASURED, FREQUENCY)
    gate_rms = float(np.sqrt(np.mean((gate - np.mean(gate)) ** 2)))

    # drive: gate loss plus the interstage spiral that resonates the gate
    if full:
        values = full_network(point, corner, mim)
        gate_cap = gate_rms * math.sqrt(2) / (2 * math.pi * FREQUENCY * values["vg_amp"])
        spiral_mw = resonator_loss_mw(gate_rms, gate_cap, corner, mim)
        drive_mw = 10 ** (fft["pin_fft_dbm"] / 10) + spiral_mw
        supplies_mw = preamp_mw(drive_mw, values["vdd"]) + GENERATORS_MW
        pae = 100 * (pout_mw - INPUT_MW) / (pdc_mw + supplies_mw)
        tie = "vdd" if values["hv_tie"] == "vdd" else "d"
        junctions = {"lv_well": forward_bias(waves, window, "v(mid)", "v(vdd)"),
                     "hv_well": forward_bias(waves, window, "v(mid2)", f"v({tie})"),
                     "hv_substrate": forward_bias(waves, window, "0", f"v({tie})")}
        extra = {"preamp_mw": supplies_mw - GENERATORS_MW, "spiral_mw": spiral_mw,
                 "vg_amp": values["vg_amp"], "forward_v": max(junctions.values()),
                 "forward_worst": max(junctions, key=junctions.get),
                 "vmid2_peak": float(np.max(waves["v(mid2)"][window])),
                 "gm_avg": float(np.mean(waves["v(gm)"][window]))}
    else:
        gate_cap = gate_rms * math.sqrt(2) / (2 * math.pi * FREQUENCY * point["vg_amp"])
        resonator = 1 / ((2 * math.pi * FREQUENCY) ** 2 * gate_cap)
        spiral_mw = gate_rms ** 2 * spiral_resistance(resonator, corner) * 1e3
        drive_mw = 10 ** (fft["pin_fft_dbm"] / 10) + spiral_mw
        extra = {}
    return extra | {
        "gate_rms_ma": gate_rms * 1e3, "gate_cap_pf": gate_cap * 1e12,
        "drive_mw": drive_mw,
        "switch_dc_ma": float(np.mean(uniform)) * 1e3,
        "switch_rms_ma": float(np.sqrt(np.mean(uniform ** 2))) * 1e3,
        "corner": corner, "mim": mim,
        "pout_dbm": fft["pout_fft_dbm"], "pdc_mw": pdc_mw,
        "drain_eff_pct": 100 * pout_mw / pdc_mw, "pae_est_pct": pae,
        "gain_db": fft["pout_fft_dbm"] + 5.0, "h2_dbc": fft["h2_fft_dbc"],
        "gate_mw": 10 ** (fft["pin_fft_dbm"] / 10),
        "vd_peak": float(np.max(waves["v(d)"][window])),
        "vmid_peak": float(np.max(waves["v(mid)"][window])),
        "gc_avg": float(np.mean(waves["v(gc)"][window])),
        "gc_drift": gc_drift,
        "stress_ratio": worst.ratio, "stress_worst": f"{worst.device.name}.{worst.pair}",
        "pairs": pairs,
    }


def _job(arguments):
    point, corner, mim, workdir, periods = arguments
    try:
        return run(point, corner, mim, workdir, periods)
    except (StageError, waveform.WaveformError, stress.StressError, subprocess.TimeoutExpired) as error:
        return {"corner": corner, "mim": mim, "error": str(error)}


# ------------------------------------------------------------------------------
# Full bench
# ------------------------------------------------------------------------------
# Every loss that the review of the three-device stack added: inductor2
# spirals drawn for their inductance, the kit's resistor and capacitor
# corners, the isolbox junction of each isolated well, lumped wiring of each
# array, the preamplifier's DC power for the drive it delivers and 1 mW of
# gate generators. The MIM capacitors and the two cascode gate sources stay
# ideal stand-ins until their cells exist.

SIGNAL_TRACK_UM = 10.0               # interstage resonator track
GENERATORS_MW = 1.0                  # both cascode gate generators

# Preamplifier: a cascoded class A stage into the resonated switch gate. Its
# bias current is DRIVE_MARGIN times the RF current that the gate network
# takes at the drain amplitude PREAMP_SWING_V, set at the corner that needs
# most, and its supply power is VDD times that current.
PREAMP_SWING_V = 0.9
DRIVE_MARGIN = 1.25

def preamp_mw(drive_mw, vdd):
    """Supply power of the preamplifier for a drive power into the gate network."""
    if not drive_mw > 0:
        raise StageError(f"drive power {drive_mw} mW must be positive")
    current_ma = DRIVE_MARGIN * 2 * drive_mw / PREAMP_SWING_V
    return vdd * current_ma


FULL_DECK = """\
* classe_pa output stage, full bench, {corner}, MIM x{mim}
{libraries}
.include {models}
.temp {temp}

vdd   vdd 0 {vdd}
vg    g   0 sin({vg_bias} {vg_amp} {frequency})

{stack}

* cascode gates, ideal stand-ins
vgc   bgc 0  {v_gc}
rgc   bgc gc {r_gc}
cb    gc  0  {c_b}
vgm   bgm 0  {v_gm}
rgm   bgm gm {r_gc}
cbm   gm  0  {c_bm}

.ic v(gc)={v_gc} v(gm)={v_gm}
.options reltol=1e-3 method=gear
.tran {step} {stop} {start} {step}

{control}
"""

FULL_VECTORS = ["v(d)", "v(dcas)", "v(dx)", "v(mid)", "v(mid2)", "v(dsw)", "v(dmc)", "v(ssw)",
                "v(g)", "v(gc)", "v(gm)", "v(out)", "v(vdd)", "i(vdd)", "i(vg)", "i(vid)",
                "v(s2)", "i(vsw)", "i(vmc)", "i(vlf)", "i(vfb)", "i(vla)", "i(vlb)"]


def full_network(point, corner, mim):
    return stage.network(point, corner, mim)


def full_deck(point, corner, mim, periods, kept):
    values = full_network(point, corner, mim)
    corner_set = corner_values(corner)
    step = PERIOD / 200
    values["stack"] = stage.stack(values, "ideal", ammeters=True)
    return FULL_DECK.format(corner=corner, mim=MIM_EXTREMES[mim], frequency=FREQUENCY,
                            step=step, stop=periods * PERIOD,
                            start=(periods - kept) * PERIOD, models=MODELS,
                            libraries=stage.libraries(corner, mim, bipolar=False),
                            control=stage.CONTROL.format(vectors=" ".join(FULL_VECTORS)),
                            temp=corner_set["temp"], **values)


def resonator_loss_mw(gate_rms, gate_cap, corner, mim):
    """Loss of the interstage spiral that resonates the gate, in mW."""
    inductance = 1 / ((2 * math.pi * FREQUENCY) ** 2 * gate_cap)
    shape = spiral_geometry(inductance, SIGNAL_TRACK_UM)
    corner_set = corner_values(corner)
    network = inductor.network(shape["w"], shape["s"], shape["d"], shape["n"],
                               rsh_rppd=corner_set["rppd"], cap_cpara=MIM_EXTREMES[mim],
                               temp=corner_set["temp"])
    return gate_rms ** 2 * network.series(FREQUENCY).real * 1e3


def forward_bias(waves, window, anode, cathode):
    """Largest forward bias of a junction over the window, in V."""
    high = waves[anode][window] if anode != "0" else 0.0
    low = waves[cathode][window] if cathode != "0" else 0.0
    return float(np.max(high - low))


def power_list(point, corner, mim, workdir, periods):
    """Where the supply power of the stack goes over the last periods, in mW."""
    if point.get("bench") != "full":
        raise StageError("the power list runs a point of the full bench")
    figures = run(point, corner, mim, workdir, periods)
    waves = waveform.read_wrdata(Path(workdir) / "waves.txt")
    values = full_network(point, corner, mim)
    time = waves["time"]
    window = time >= time[-1] - MEASURED * PERIOD
    span = time[window][-1] - time[window][0]

    def mean(series):
        return float(np.trapezoid(series[window], time[window]) / span) * 1e3

    v = lambda name: waves[f"v({name})"]     # noqa: E731
    i = lambda name: waves[f"i({name})"]     # noqa: E731
    corner_set = corner_values(corner)
    feed = inductor.network(values["feed_w"], values["feed_s"], values["feed_d"], values["feed_n"],
                            rsh_rppd=corner_set["rppd"], cap_cpara=MIM_EXTREMES[mim],
                            temp=corner_set["temp"])
    feed_dc = float(np.trapezoid(i("vlf")[window], time[window]) / span)
    rows = {
        "switch conduction":       mean((v("dsw") - v("ssw")) * i("vsw")),
        "lv cascode conduction":   mean((v("dmc") - v("mid")) * i("vmc")),
        "hv cascode conduction":   mean((v("dcas") - v("mid2")) * i("vid")),
        "wiring":                  mean(v("ssw") ** 2 / values["r_source"]
                                        + (v("dsw") - v("mid")) ** 2 / values["r_mid_sw"]
                                        + (v("dmc") - v("mid2")) ** 2 / values["r_mid_mc"]
                                        + (v("d") - v("dcas")) ** 2 / values["r_drain"]),
        "DC feed at DC":           feed_dc ** 2 * feed.r_dc * 1e3,
        "series spiral":           mean(v("d") * i("vla") - v("s2") * i("vlb")),
        "load, every harmonic":    mean(v("out") ** 2 / LOAD),
    }
    rows["DC feed at RF"] = mean(v("vdd") * i("vlf") - v("d") * i("vfb")) - rows["DC feed at DC"]

    # The devices are read as drain-source voltage times drain current. What
    # the stack takes at its drain beyond that leaves through the gate and
    # body terminals, into the cascode gate networks and the node charge.
    stack = mean(v("d") * i("vid"))
    rows["gate and body terminals"] = stack - sum(rows[key] for key in (
        "switch conduction", "lv cascode conduction", "hv cascode conduction", "wiring"))
    supply = mean(-v("vdd") * i("vdd"))
    return {"corner": corner, "mim": mim, "supply_mw": supply, "rows": rows,
            "sum_mw": sum(rows.values()), "pout_mw": 10 ** (figures["pout_dbm"] / 10),
            "drive_mw": figures["drive_mw"], "preamp_mw": figures["preamp_mw"],
            "generators_mw": GENERATORS_MW}


# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------
# Differential evolution over the free values, fixed seed and counts. The
# objective is the least PAE of the ss_hot runs, with penalties for stress
# over 0.97 and output power under 13.5 dBm at every run of the set.

SPACE = {
    "vg_bias": (0.45, 0.9),          # switch gate DC, V; amplitude fills to 1.5 V
    "w_sw":    (600.0, 3000.0),      # um
    "w_cas":   (600.0, 3000.0),      # um
    "l_feed":  (1.5e-9, 10e-9),
    "c_shunt": (0.02e-12, 2e-12),
    "l0":      (0.3e-9, 6e-9),
    "c0":      (0.8e-12, 20e-12),
    "c_out":   (0.1e-12, 4e-12),     # shunt at RFOUT
    "c_mid":   (0.01e-12, 4e-12),    # MIM at the mid node
    "v_gc":    (1.5, 2.5),           # lifted cascode gate, V
    "c_b":     (1e-12, 30e-12),
}
# a third device between switch and hv cascode, the second attempt
THREE_SPACE = dict(SPACE, **{
    "v_gc":    (1.8, 3.2),
    "w_mid":   (600.0, 3000.0),      # middle cascode, um
    "v_gm":    (1.0, 2.6),           # its gate, V
    "c_bm":    (0.5e-12, 30e-12),    # its bypass
})
# the full bench, the fourth attempt: free drive amplitude and spiral tracks
FULL_SPACE = dict(THREE_SPACE, **{
    "v_gc":    (1.8, 3.4),
    "vg_amp":  (0.6, 1.1),           # switch gate amplitude at tt, V
    "w_feed":  (8.0, 30.0),          # DC-feed track, um
    "w_l0":    (8.0, 30.0),          # series spiral track, um
})
SEARCH_RUNS = {
    "three": [("ss_hot", "mim_low"), ("tt", "mim_high"), ("ff_cold", "mim_high")],
    "four":  [("ss_hot", "mim_low"), ("ss_hot", "mim_high"), ("tt", "mim_high"),
              ("ff_cold", "mim_high")],
    "six":   [(corner, mim) for corner in ("tt", "ss_hot", "ff_cold")
              for mim in ("mim_low", "mim_high")],
}
# the fourth search adds the ff_cold run with 15 % more drive, held to 1.0
SEARCH_RUNS["seven"] = SEARCH_RUNS["six"] + [("ff_cold", "mim_low", 1.15)]
SEARCH_PERIODS = 80
STRESS_TARGET = 0.97
STRESS_WEIGHT = 300.0     # per unit of stress ratio over the target
POUT_TARGET = 13.5
FAILED_RUN = 1e6          # cost of a candidate whose run fails, above any penalty


def space(fixed):
    if fixed.get("bench") == "full":
        return FULL_SPACE
    return THREE_SPACE if fixed.get("stack", "two") == "three" else SPACE


def search_point(vector, fixed):
    values = dict(zip(space(fixed), (float(v) for v in vector)))
    values.update(fixed)
    if fixed.get("bench") != "full":
        values["vg_amp"] = 1.5 - values["vg_bias"]
    else:
        values["w_feed"] = round(values["w_feed"], 1)
        values["w_l0"] = round(values["w_l0"], 1)
    values["w_sw"] = 10 * round(values["w_sw"] / 10)
    values["w_cas"] = 10 * round(values["w_cas"] / 10)
    if "w_mid" in values:
        values["w_mid"] = 10 * round(values["w_mid"] / 10)
    return values


def starting_vector(start, fixed):
    """A point's free values, clipped into the search space."""
    vector = []
    for name, (low, high) in space(fixed).items():
        if name not in start:
            raise StageError(f"the starting point has no {name}")
        vector.append(min(max(float(start[name]), low), high))
    return vector


class Objective:
    def __init__(self, fixed, workdir, stress_weight=STRESS_WEIGHT, runs="three",
                 stress_target=STRESS_TARGET):
        self.fixed = fixed
        self.workdir = Path(workdir)
        self.stress_weight = stress_weight
        self.runs = SEARCH_RUNS[runs]
        self.stress_target = stress_target

    def __call__(self, vector):
        point = search_point(vector, self.fixed)
        tag = Path(f"worker_{os.getpid()}")
        penalty = 0.0
        pae = []
        for corner, mim, *overdrive in self.runs:
            values, target = point, self.stress_target
            if overdrive:
                values, target = dict(point, drive_scale=overdrive[0]), 1.0
            figures = _job((values, corner, mim,
                            self.workdir / tag / f"{corner}_{mim}{'_over' if overdrive else ''}",
                            SEARCH_PERIODS))
            if "error" in figures:
                return FAILED_RUN
            penalty += self.stress_weight * max(0.0, figures["stress_ratio"] - target)
            if overdrive:
                continue
            penalty += 10 * max(0.0, POUT_TARGET - figures["pout_dbm"])
            if corner == "ss_hot":
                pae.append(figures["pae_est_pct"])
        return -min(pae) + penalty


def completed(point, start, fixed):
    """A point with the start's values for keys it lacks, under the fixed ones."""
    merged = dict(start or {})
    merged.update(point)
    merged.update(fixed)
    return merged


def around(start, fixed, members, spread, seed, others=()):
    """A first population of the start point, the other points given, and
    members less those drawn about the start with a log-normal spread."""
    bounds = list(space(fixed).values())
    centre = np.array(starting_vector(start, fixed))
    rows = [centre] + [np.array(starting_vector(other, fixed)) for other in others]
    random = np.random.default_rng(seed)
    while len(rows) < members:
        drawn = centre * np.exp(random.normal(0.0, spread, len(centre)))
        rows.append(np.array([min(max(value, low), high)
                              for value, (low, high) in zip(drawn, bounds)]))
    return np.array(rows)


def search(fixed, workdir, generations, population, seed, start=None,
           stress_weight=STRESS_WEIGHT, runs="three", stress_target=STRESS_TARGET,
           progress=None, spread=0.0, others=()):
    """Differential evolution; progress(point, cost, generation) is called
    with the best point after every generation. With a spread, the first
    population is drawn about the start point, population members in all."""
    from scipy.optimize import differential_evolution

    objective = Objective(fixed, workdir, stress_weight, runs, stress_target)
    history = []

    def record(vector, convergence=0.0):
        history.append(float(objective(vector)))
        print(f"generation {len(history)}: cost {history[-1]:.3f}", flush=True)
        if progress:
            progress(search_point(vector, fixed), history[-1], len(history))

    with multiprocessing.get_context("fork").Pool(pool.workers()) as runner:
        if spread > 0:
            if start is None:
                raise StageError("a spread needs a starting point")
            first = around(start, fixed, population, spread, seed, others)
            result = differential_evolution(objective, list(space(fixed).values()), seed=seed,
                                            maxiter=generations, workers=runner.map,
                                            updating="deferred", polish=False, tol=0,
                                            init=first, callback=record)
        else:
            result = differential_evolution(objective, list(space(fixed).values()), seed=seed,
                                            popsize=population, maxiter=generations,
                                            workers=runner.map, updating="deferred", polish=False,
                                            tol=0, init="sobol", callback=record,
                                            x0=None if start is None else starting_vector(start, fixed))
    return search_point(result.x, fixed), float(result.fun)


# ------------------------------------------------------------------------------
# Acceptance of a full-bench point
# ------------------------------------------------------------------------------

ACCEPT_PAE = 27.0          # %, ss_hot at either MIM extreme
ACCEPT_POUT = 13.5         # dBm, every corner and MIM extreme
ACCEPT_GAIN = 18.5         # dB
ACCEPT_STRESS = 0.95       # corners and MIM extremes
ACCEPT_STRESS_WIDE = 1.0   # crossings and the +15 % drive at ff_cold
OVERDRIVE = 1.15


def acceptance_jobs(point, workdir, periods):
    jobs = []
    for corner in list(CORNERS) + list(CROSSINGS):
        for mim in MIM_EXTREMES:
            jobs.append(("corner" if corner in CORNERS else "crossing", point, corner, mim))
    for mim in MIM_EXTREMES:
        jobs.append(("overdrive", dict(point, drive_scale=OVERDRIVE), "ff_cold", mim))
    return [(kind, (values, corner, mim, Path(workdir) / f"{kind}_{corner}_{mim}", periods))
            for kind, values, corner, mim in jobs]


def judge(rows):
    """Unmet conditions of the acceptance, each a line."""
    misses = []
    for kind, row in rows:
        where = f"{kind} {row['corner']} {row['mim']}"
        if "error" in row:
            misses.append(f"{where}: run failed ({row['error']})")
            continue
        if kind == "corner":
            if row["pout_dbm"] < ACCEPT_POUT:
                misses.append(f"{where}: pout {row['pout_dbm']:.2f} dBm < {ACCEPT_POUT}")
            if row["gain_db"] < ACCEPT_GAIN:
                misses.append(f"{where}: gain {row['gain_db']:.2f} dB < {ACCEPT_GAIN}")
            if row["stress_ratio"] > ACCEPT_STRESS:
                misses.append(f"{where}: stress {row['stress_ratio']:.3f} > {ACCEPT_STRESS}")
            if row["corner"] == "ss_hot" and row["pae_est_pct"] < ACCEPT_PAE:
                misses.append(f"{where}: pae {row['pae_est_pct']:.2f} % < {ACCEPT_PAE}")
        elif row["stress_ratio"] > ACCEPT_STRESS_WIDE:
            misses.append(f"{where}: stress {row['stress_ratio']:.3f} > {ACCEPT_STRESS_WIDE}")
    return misses


# ------------------------------------------------------------------------------
# Network ceiling
# ------------------------------------------------------------------------------
# The stack of a point replaced by an ngspice switch of 1 ohm, so that the
# passive network is judged alone. No MOS is left, so no stress is read.

IDEAL_SWITCH = """\
sw1   mid 0 g 0 ideal
.model ideal sw vt={threshold} vh=0.01 ron=1 roff=1e6
rcas  dcas mid 0.01"""


def ideal_run(point, corner, mim, workdir, periods):
    """Output power and drain efficiency with the stack replaced."""
    if point.get("stack", "two") != "two":
        raise StageError("the ideal switch replaces a two-device stack only")
    workdir = Path(workdir)
    text = deck(point, corner, mim, periods, 2 * GROUP)
    lines = [line for line in text.splitlines() if not line.startswith(("xsw ", "xcas "))]
    if len(lines) != len(text.splitlines()) - 2:
        raise StageError("the deck does not hold exactly one switch and one cascode")
    marker = lines.index("vid   d   dcas 0")
    lines[marker + 1:marker + 1] = IDEAL_SWITCH.format(threshold=point["vg_bias"]).splitlines()
    waves = stage.simulate("\n".join(lines) + "\n", workdir, "stage.sp")
    start, _ = waveform.last_periods(waves, FREQUENCY, MEASURED)
    output = waveform.resample(waves, "v(out)", start, MEASURED, FREQUENCY)
    first, _ = waveform.amplitudes(output, MEASURED)
    pout = first ** 2 / (2 * LOAD)
    pdc = waveform.average_power(waves, "v(vdd)", "i(vdd)", waveform.SOURCE, start,
                                 MEASURED, FREQUENCY)
    if not pdc > 0:
        raise StageError("the supply delivers no DC power")
    return {"pout_dbm": waveform.dbm(pout), "pdc_mw": pdc * 1e3, "drain_eff_pct": 100 * pout / pdc}


# ------------------------------------------------------------------------------
# Point report
# ------------------------------------------------------------------------------

def halved(point):
    """The planted fault of the specification: shunt MIM at half its value."""
    changed = dict(point)
    changed["c_shunt"] = point["c_shunt"] / 2
    return changed


def evaluate(point, workdir, periods):
    """Every corner at both MIM extremes, and the halved shunt MIM."""
    jobs = []
    for label, values in (("nominal", point), ("halved", halved(point))):
        for corner in CORNERS:
            for mim in MIM_EXTREMES:
                jobs.append((values, corner, mim, Path(workdir) / f"{label}_{corner}_{mim}", periods))
    results = pool.run_jobs(_job, jobs)
    half = len(jobs) // 2
    return {"nominal": results[:half], "halved": results[half:]}


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="study.py")
    commands = parser.add_subparsers(dest="command", required=True)
    find = commands.add_parser("search")
    find.add_argument("fixed", help="TOML with a [point] table of the values held fixed")
    find.add_argument("out")
    find.add_argument("--generations", type=int, default=20)
    find.add_argument("--population", type=int, default=8)
    find.add_argument("--seed", type=int, default=1)
    find.add_argument("--start", help="point TOML that seeds the population")
    find.add_argument("--stress-weight", type=float, default=STRESS_WEIGHT)
    find.add_argument("--runs", choices=list(SEARCH_RUNS), default="three",
                      help="corner and MIM runs of each candidate")
    find.add_argument("--stress-target", type=float, default=STRESS_TARGET)
    find.add_argument("--spread", type=float, default=0.0,
                      help="log-normal spread of a first population about --start; "
                           "--population is then its size")
    find.add_argument("--also", action="append", default=[],
                      help="another point TOML placed in the first population, with the "
                           "start's values for keys it lacks")
    find.add_argument("--workdir", default="build/study/output_stage/search")
    check = commands.add_parser("point")
    check.add_argument("point")
    check.add_argument("out", help="JSON of every run")
    check.add_argument("--periods", type=int, default=200)
    check.add_argument("--workdir", default="build/study/output_stage/point")
    scan = commands.add_parser("sweep")
    scan.add_argument("point")
    scan.add_argument("name", help="value of the point to step")
    scan.add_argument("values", help="comma-separated values")
    scan.add_argument("out", help="JSON of every run")
    scan.add_argument("--periods", type=int, default=200)
    scan.add_argument("--workdir", default="build/study/output_stage/sweep")
    power = commands.add_parser("power", help="where the power of a full-bench point goes")
    power.add_argument("point")
    power.add_argument("--corner", default="ss_hot")
    power.add_argument("--mim", default="mim_high", choices=list(MIM_EXTREMES))
    power.add_argument("--periods", type=int, default=200)
    power.add_argument("--workdir", default="build/study/output_stage/power")
    accept = commands.add_parser("accept", help="full-bench point against the acceptance")
    accept.add_argument("point")
    accept.add_argument("out", help="JSON of every run")
    accept.add_argument("--periods", type=int, default=200)
    accept.add_argument("--workdir", default="build/study/output_stage/accept")
    ceiling = commands.add_parser("ideal")
    ceiling.add_argument("point")
    ceiling.add_argument("--periods", type=int, default=200)
    ceiling.add_argument("--workdir", default="build/study/output_stage/ideal")
    args = parser.parse_args(argv)

    try:
        if args.command == "power":
            table = power_list(read_point(args.point), args.corner, args.mim, args.workdir,
                               args.periods)
            for name, value in table["rows"].items():
                print(f"{name:24s} {value:8.2f} mW")
            print(f"{'sum':24s} {table['sum_mw']:8.2f} mW")
            print(f"{'stack supply':24s} {table['supply_mw']:8.2f} mW "
                  f"({100 * (table['sum_mw'] / table['supply_mw'] - 1):+.2f} %)")
            print(f"{'output, fundamental':24s} {table['pout_mw']:8.2f} mW")
            for key in ("drive_mw", "preamp_mw", "generators_mw"):
                print(f"{key[:-3].replace('_', ' '):24s} {table[key]:8.2f} mW")
            return 0
        if args.command == "accept":
            point = read_point(args.point)
            if point.get("bench") != "full":
                raise StageError("acceptance runs a point of the full bench")
            jobs = acceptance_jobs(point, args.workdir, args.periods)
            results = pool.run_jobs(_job, [job for _, job in jobs])
            rows = [(kind, row) for (kind, _), row in zip(jobs, results)]
            misses = judge(rows)
            Path(args.out).parent.mkdir(parents=True, exist_ok=True)
            Path(args.out).write_text(json.dumps({"point": point, "runs": [
                dict(row, kind=kind) for kind, row in rows], "misses": misses}, indent=1) + "\n")
            for kind, row in rows:
                if "error" in row:
                    print(f"{kind:9s} {row['corner']:15s} {row['mim']:9s} error: {row['error']}")
                    continue
                print(f"{kind:9s} {row['corner']:15s} {row['mim']:9s} pout {row['pout_dbm']:6.2f} dBm "
                      f"pae {row['pae_est_pct']:5.1f} % vd {row['vd_peak']:.2f} V "
                      f"stress {row['stress_ratio']:.3f} ({row['stress_worst']}) "
                      f"fwd {row['forward_v']:.3f} V")
            print("accepted" if not misses else "not accepted:\n  " + "\n  ".join(misses))
            return 0
        if args.command == "ideal":
            point = read_point(args.point)
            for corner in CORNERS:
                for mim in MIM_EXTREMES:
                    row = ideal_run(point, corner, mim, Path(args.workdir) / f"{corner}_{mim}",
                                    args.periods)
                    print(f"{corner:8s} {mim:9s} pout {row['pout_dbm']:6.2f} dBm "
                          f"pdc {row['pdc_mw']:6.1f} mW eff {row['drain_eff_pct']:5.1f} %")
            return 0
        if args.command == "sweep":
            point = read_point(args.point)
            if args.name not in point:
                raise StageError(f"the point has no {args.name}")
            try:
                values = [float(value) for value in args.values.split(",")]
            except ValueError:
                raise StageError(f"cannot read the values '{args.values}'") from None
            jobs = []
            for value in values:
                changed = dict(point, **{args.name: value})
                for corner in CORNERS:
                    for mim in MIM_EXTREMES:
                        jobs.append((changed, corner, mim,
                                     Path(args.workdir) / f"{value:g}_{corner}_{mim}", args.periods))
            results = pool.run_jobs(_job, jobs)
            Path(args.out).parent.mkdir(parents=True, exist_ok=True)
            Path(args.out).write_text(json.dumps({"point": point, "name": args.name,
                                                  "runs": results}, indent=1) + "\n")
            for (changed, corner, mim, _, _), row in zip(jobs, results):
                if "error" in row:
                    print(f"{changed[args.name]:10.4g} {corner:8s} {mim:9s} error: {row['error']}")
                    continue
                print(f"{changed[args.name]:10.4g} {corner:8s} {mim:9s} pout {row['pout_dbm']:6.2f} dBm "
                      f"pae {row['pae_est_pct']:5.1f} % vd {row['vd_peak']:.2f} V "
                      f"mid {row['vmid_peak']:.2f} V stress {row['stress_ratio']:.3f} ({row['stress_worst']})")
            return 0
        if args.command == "search":
            fixed = read_point(args.fixed)
            start = read_point(args.start) if args.start else None
            command = "benches/study/output_stage/study.py " + " ".join(sys.argv[1:] if argv is None else argv)

            def progress(best, cost, generation):
                write_point(args.out, best, cost, f"{command} (best after generation {generation})")

            # another point takes the start's values for keys it lacks
            others = [completed(read_point(path), start, fixed) for path in args.also]
            point, cost = search(fixed, args.workdir, args.generations, args.population,
                                 args.seed, start, args.stress_weight, args.runs,
                                 args.stress_target, progress, args.spread, others)
            write_point(args.out, point, cost, command)
            print(f"search: cost {cost:.4f}, point in {args.out}")
        else:
            point = read_point(args.point)
            results = evaluate(point, args.workdir, args.periods)
            Path(args.out).parent.mkdir(parents=True, exist_ok=True)
            Path(args.out).write_text(json.dumps({"point": point, **results}, indent=1) + "\n")
            for label, rows in results.items():
                for row in rows:
                    if "error" in row:
                        print(f"{label:8s} {row['corner']:8s} {row['mim']:9s} error: {row['error']}")
                        continue
                    print(f"{label:8s} {row['corner']:8s} {row['mim']:9s} pout {row['pout_dbm']:6.2f} dBm "
                          f"pae {row['pae_est_pct']:5.1f} % eff {row['drain_eff_pct']:5.1f} % "
                          f"vd {row['vd_peak']:.2f} V stress {row['stress_ratio']:.3f} "
                          f"({row['stress_worst']}) gc {row['gc_avg']:.2f} V drift {row['gc_drift'] * 1e3:+.1f} mV")
    except (StageError, waveform.WaveformError) as error:
        print(f"study: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
