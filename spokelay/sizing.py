# ==============================================================================
# sizing.py   Class E, matching and divider relations
# ==============================================================================

import argparse
import math
import numbers
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from spokelay import inductor


class SizingError(ValueError):
    pass


def _positive(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise SizingError(f"{name} must be a number, not {value!r}")
    if not math.isfinite(value) or value <= 0:
        raise SizingError(f"{name} must be positive and finite, not {value!r}")
    return float(value)


def angular(frequency):
    return 2 * math.pi * _positive("frequency", frequency)


def dbm(power):
    return 10 * math.log10(_positive("power", power) / 1e-3)


# ------------------------------------------------------------------------------
# Class E switch stage
# ------------------------------------------------------------------------------
# Studies on Low Voltage and Two Stage CMOS Class E RF Power Amplifier,
# section 2.2.1, equations 4 to 7. The constants are the rounded forms
# (pi^2/4 + 1) pi/2 and 2 / (1 + pi^2/4) of the ideal waveform.

SHUNT_FACTOR = 5.447
POWER_FACTOR = 0.577
RESONATOR_POLE = 2.08


def shunt_capacitance(load, frequency):
    """Cp = 1 / (5.447 w0 R), farad."""
    return 1 / (SHUNT_FACTOR * angular(frequency) * _positive("load", load))


def output_power(supply, load):
    """P = 0.577 VDD^2 / R, watt."""
    return POWER_FACTOR * _positive("supply", supply) ** 2 / _positive("load", load)


def load_resistance(supply, power):
    """R = 0.577 VDD^2 / P, ohm."""
    return POWER_FACTOR * _positive("supply", supply) ** 2 / _positive("power", power)


def resonator_inductance(q, load, frequency):
    """L0 = Q R / w0, henry."""
    return _positive("q", q) * _positive("load", load) / angular(frequency)


def resonator_capacitance(q, shunt):
    """C0 = C1 (5.447 / Q) (1 + 1.42 / (Q - 2.08)), farad, C1 the shunt capacitance."""
    q = _positive("q", q)
    shunt = _positive("shunt", shunt)
    if q <= RESONATOR_POLE:
        raise SizingError(f"q = {q!r} is at or below the pole of C0 at Q = {RESONATOR_POLE}")
    return shunt * (SHUNT_FACTOR / q) * (1 + 1.42 / (q - RESONATOR_POLE))


# ------------------------------------------------------------------------------
# Matching networks
# ------------------------------------------------------------------------------
# Exact forms of the L section of the same thesis, section 3.3. Its
# equations 12 to 14 are the Q^2 >> 1 limit of these. Both networks are
# low-pass: inductors in series, capacitors shunt to ground.

@dataclass(frozen=True)
class LMatch:
    q: float
    series_inductance: float    # on the low-resistance side
    shunt_capacitance: float    # across the high-resistance side
    shunt_side: str             # "source" or "load"


@dataclass(frozen=True)
class PiMatch:
    q: float
    virtual_resistance: float
    source_capacitance: float   # shunt, across the source
    series_inductance: float    # source to load
    load_capacitance: float     # shunt, across the load


def l_match(source, load, frequency):
    """Low-pass L section that presents the source resistance at the input
    when the load is connected to the output."""
    source = _positive("source", source)
    load = _positive("load", load)
    w0 = angular(frequency)
    if source == load:
        raise SizingError(f"source and load are both {source!r} ohm, no L section is needed")
    high, low = max(source, load), min(source, load)
    q = math.sqrt(high / low - 1)
    return LMatch(q=q,
                  series_inductance=q * low / w0,
                  shunt_capacitance=q / (w0 * high),
                  shunt_side="source" if source > load else "load")


def pi_match(source, load, q, frequency):
    """Low-pass pi network, two L sections back to back through a virtual
    resistance Rhigh / (Q^2 + 1). Q is the loaded Q of the high side."""
    source = _positive("source", source)
    load = _positive("load", load)
    q = _positive("q", q)
    w0 = angular(frequency)
    high, low = max(source, load), min(source, load)
    floor = math.sqrt(high / low - 1)
    if q <= floor:
        raise SizingError(f"q = {q!r} is too low for a pi network from {source!r} to {load!r} ohm "
                          f"(it must exceed {floor:.6g})")
    virtual = high / (q ** 2 + 1)
    q_low = math.sqrt(low / virtual - 1)
    high_capacitance = q / (w0 * high)
    low_capacitance = q_low / (w0 * low)
    inductance = (q + q_low) * virtual / w0
    if source > load:
        source_capacitance, load_capacitance = high_capacitance, low_capacitance
    else:
        source_capacitance, load_capacitance = low_capacitance, high_capacitance
    return PiMatch(q=q, virtual_resistance=virtual, source_capacitance=source_capacitance,
                   series_inductance=inductance, load_capacitance=load_capacitance)


def resonating_inductance(capacitance, frequency):
    """Shunt inductance that resonates a capacitance at w0, henry."""
    return 1 / (angular(frequency) ** 2 * _positive("capacitance", capacitance))


# ------------------------------------------------------------------------------
# Interstage, preamplifier drain to switch gate
# ------------------------------------------------------------------------------
# The preamplifier drain PD is fed from VDD through a shunt spiral Lp, a
# series MIM Cs couples PD to the switch gate G, and a series trap Lt Ct
# from G to VSS shorts the second harmonic. At the fundamental the trap is
# capacitive, so the gate side is the switch gate capacitance plus the
# trap's effective capacitance. Cs and the gate side divide the drain
# amplitude down to the gate, and Lp resonates their series combination
# plus the drain node capacitance.

def trap_capacitance(inductance, frequency):
    """Ct = 1 / ((2 w0)^2 Lt), farad, the trap resonant at the second harmonic."""
    return 1 / ((2 * angular(frequency)) ** 2 * _positive("inductance", inductance))


def trap_effective_capacitance(capacitance, inductance, frequency):
    """Ct_eff = Ct / (1 - w0^2 Lt Ct), farad, the series trap seen at w0.
    It is 4/3 Ct for a trap at the second harmonic."""
    capacitance = _positive("capacitance", capacitance)
    inductance = _positive("inductance", inductance)
    product = angular(frequency) ** 2 * inductance * capacitance
    if product >= 1:
        raise SizingError(f"the trap of {inductance!r} H and {capacitance!r} F resonates at or "
                          f"below the fundamental, so it is not capacitive there")
    return capacitance / (1 - product)


def gate_side_capacitance(gate, trap_effective):
    """CG = Cg + Ct_eff, farad, the gate node at w0 without the coupling capacitor."""
    return _positive("gate", gate) + _positive("trap_effective", trap_effective)


def _fraction(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise SizingError(f"{name} must be a number, not {value!r}")
    if not math.isfinite(value) or not 0 < value < 1:
        raise SizingError(f"{name} must lie strictly between 0 and 1, not {value!r}")
    return float(value)


def amplitude_fraction(gate_amplitude, drain_amplitude):
    """k = vg / vd, the gate amplitude as a fraction of the drain amplitude."""
    gate_amplitude = _positive("gate_amplitude", gate_amplitude)
    drain_amplitude = _positive("drain_amplitude", drain_amplitude)
    return _fraction("fraction", gate_amplitude / drain_amplitude)


def coupling_capacitance(gate_side, fraction):
    """Cs = k CG / (1 - k), farad, so that Cs / (Cs + CG) = k."""
    gate_side = _positive("gate_side", gate_side)
    fraction = _fraction("fraction", fraction)
    return fraction * gate_side / (1 - fraction)


def drain_inductance(coupling, gate_side, drain, frequency):
    """Lp = 1 / (w0^2 (Cs CG / (Cs + CG) + Cpd)), henry."""
    coupling = _positive("coupling", coupling)
    gate_side = _positive("gate_side", gate_side)
    series = coupling * gate_side / (coupling + gate_side)
    return resonating_inductance(series + _positive("drain", drain), frequency)


def load_line(amplitude, power):
    """R = vd^2 / (2 P), ohm, the drain load that takes the drive power."""
    return _positive("amplitude", amplitude) ** 2 / (2 * _positive("power", power))


# ------------------------------------------------------------------------------
# Self-biased cascode divider
# ------------------------------------------------------------------------------
# A 2.4 GHz CMOS PA Using Capacitive Cross-Coupling, self-biased cascode
# slide: vg = Cgd / (Cbypass + Cgd) vd, with Cgs neglected.

def divider_fraction(cgd, bypass):
    """vg / vd for a given bypass capacitance."""
    cgd = _positive("cgd", cgd)
    return cgd / (_positive("bypass", bypass) + cgd)


def bypass_capacitance(cgd, alpha):
    """Cbypass = Cgd (1 - alpha) / alpha, farad, alpha the swing fraction vg / vd."""
    alpha = _positive("alpha", alpha)
    if alpha >= 1:
        raise SizingError(f"alpha = {alpha!r} must lie below 1")
    return _positive("cgd", cgd) * (1 - alpha) / alpha


# ------------------------------------------------------------------------------
# Transformer output
# ------------------------------------------------------------------------------
# The slide computes (2 VDD / sqrt 2)^2 / (2 x 1/4 x 50) = 0.8712 W for a
# differential pair into 50 ohm through a 2:1 transformer. Its symbolic
# form has Z / n^2 alone in the denominator, and an ideal differential
# swing of 2 VDD into Z / n^2 gives twice the power. The slide's number
# is kept, so this is the slide's own estimate and not a power limit.

def transformer_power(supply, load, turns):
    """P = (2 VDD / sqrt 2)^2 / (2 Z / n^2), watt, as the slide computes it.
    The pair sees Z / n^2, so n = 2 turns 50 ohm into 12.5 ohm."""
    supply = _positive("supply", supply)
    load = _positive("load", load)
    turns = _positive("turns", turns)
    return (2 * supply / math.sqrt(2)) ** 2 / (2 * load / turns ** 2)


# ------------------------------------------------------------------------------
# Sizing table
# ------------------------------------------------------------------------------

NEEDED = {
    "class_e":             ["supply_v", "frequency_ghz", "drain_power_mw"],
    "series_resonator":    ["loaded_q"],
    "output_match":        ["loaded_q", "load_ohm"],
    "interstage":          ["gate_capacitance_pf", "gate_amplitude_v", "drain_amplitude_v",
                            "trap_inductance_nh", "drain_capacitance_pf", "drive_mw"],
    "cascode_divider":     ["switch", "swing_fraction",
                            "cgd_conducting_ff_per_um", "cgd_peak_ff_per_um"],
    "transformer_example": ["supply_v", "load_ohm", "turns_ratio"],
    "operating_point":     ["switch_width_um", "lv_cascode_width_um", "hv_cascode_width_um",
                            "finger_width_um", "gate_bias_v", "gate_amplitude_v", "hv_gate_v",
                            "lv_gate_v", "feed_nh", "feed_track_um", "feed_current_ma",
                            "series_nh", "series_track_um", "spiral_space_um", "shunt_pf",
                            "mid_pf", "series_c_pf", "output_pf", "hv_bypass_pf",
                            "lv_bypass_pf", "drain_dc_ma", "drain_rms_ma"],
}

SWITCH_NEEDED = {
    "cascode": ["finger_width", "fingers"],
}


def _read_toml(path, what):
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"{path}: {what} is missing")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: not valid TOML ({error})") from None


def _check_keys(path, data, needed):
    for table, keys in needed.items():
        if not isinstance(data.get(table), dict):
            raise SizingError(f"{path}: table [{table}] is missing")
        for key in keys:
            if key not in data[table]:
                raise SizingError(f"{path}: [{table}] has no '{key}'")
            value = data[table][key]
            if key == "switch":
                if not isinstance(value, str):
                    raise SizingError(f"{path}: [{table}] switch = {value!r} is not a path")
            elif isinstance(value, bool) or not isinstance(value, (int, float)):
                raise SizingError(f"{path}: [{table}] {key} = {value!r} is not a number")


def read_input(path):
    """Sizing input with the switch sizes it names, each path relative to the input."""
    path = Path(path)
    data = _read_toml(path, "sizing input")
    _check_keys(path, data, NEEDED)
    switches = {}
    for table in ("cascode_divider",):
        switch_path = path.parent / data[table]["switch"]
        if switch_path not in switches:
            sizes = _read_toml(switch_path, "switch sizes file")
            _check_keys(switch_path, sizes, SWITCH_NEEDED)
            switches[switch_path] = sizes
        data[table]["switch"] = switches[switch_path]
    return data


def size(data):
    """Sizing table sections from a read input, in engineering units."""
    class_e = data["class_e"]
    supply = class_e["supply_v"]
    frequency = class_e["frequency_ghz"] * 1e9
    power = class_e["drain_power_mw"] * 1e-3

    # switch stage
    load = load_resistance(supply, power)
    shunt = shunt_capacitance(load, frequency)
    tables = {"class_e": {
        "supply_v":             supply,
        "frequency_ghz":        class_e["frequency_ghz"],
        "drain_power_mw":       class_e["drain_power_mw"],
        "load_ohm":             load,
        "shunt_capacitance_pf": shunt * 1e12,
        "power_check_mw":       output_power(supply, load) * 1e3,
    }}

    # series resonator
    q = data["series_resonator"]["loaded_q"]
    tables["series_resonator"] = {
        "loaded_q":       q,
        "inductance_nh":  resonator_inductance(q, load, frequency) * 1e9,
        "capacitance_pf": resonator_capacitance(q, shunt) * 1e12,
    }

    # output pi match
    output = data["output_match"]
    pi = pi_match(load, output["load_ohm"], output["loaded_q"], frequency)
    tables["output_match"] = {
        "source_ohm":             load,
        "load_ohm":               output["load_ohm"],
        "loaded_q":               pi.q,
        "virtual_ohm":            pi.virtual_resistance,
        "input_capacitance_pf":   pi.source_capacitance * 1e12,
        "series_inductance_nh":   pi.series_inductance * 1e9,
        "output_capacitance_pf":  pi.load_capacitance * 1e12,
    }

    # interstage: coupling capacitor, second-harmonic trap and drain spiral
    stage = data["interstage"]
    gate = _positive("gate_capacitance_pf", stage["gate_capacitance_pf"]) * 1e-12
    trap_l = _positive("trap_inductance_nh", stage["trap_inductance_nh"]) * 1e-9
    drain = _positive("drain_capacitance_pf", stage["drain_capacitance_pf"]) * 1e-12
    trap_c = trap_capacitance(trap_l, frequency)
    trap_effective = trap_effective_capacitance(trap_c, trap_l, frequency)
    gate_side = gate_side_capacitance(gate, trap_effective)
    fraction = amplitude_fraction(stage["gate_amplitude_v"], stage["drain_amplitude_v"])
    coupling = coupling_capacitance(gate_side, fraction)
    tables["interstage"] = {
        "gate_capacitance_pf":  stage["gate_capacitance_pf"],
        "trap_inductance_nh":   stage["trap_inductance_nh"],
        "trap_capacitance_pf":  trap_c * 1e12,
        "trap_effective_pf":    trap_effective * 1e12,
        "gate_side_pf":         gate_side * 1e12,
        "divider_fraction":     fraction,
        "coupling_pf":          coupling * 1e12,
        "drain_capacitance_pf": stage["drain_capacitance_pf"],
        "drain_inductance_nh":  drain_inductance(coupling, gate_side, drain, frequency) * 1e9,
        "drain_amplitude_v":    stage["drain_amplitude_v"],
        "drive_mw":             stage["drive_mw"],
        "load_line_ohm":        load_line(stage["drain_amplitude_v"], stage["drive_mw"] * 1e-3),
    }

    # cascode divider
    divider = data["cascode_divider"]
    cascode = divider["switch"]["cascode"]
    width = cascode["finger_width"] * cascode["fingers"]
    alpha = divider["swing_fraction"]
    conducting = divider["cgd_conducting_ff_per_um"] * width * 1e-15
    peak = divider["cgd_peak_ff_per_um"] * width * 1e-15
    tables["cascode_divider"] = {
        "swing_fraction":       alpha,
        "width_um":             width,
        "cgd_conducting_pf":    conducting * 1e12,
        "bypass_conducting_pf": bypass_capacitance(conducting, alpha) * 1e12,
        "cgd_peak_pf":          peak * 1e12,
        "bypass_peak_pf":       bypass_capacitance(peak, alpha) * 1e12,
        "bypass_spread":        bypass_capacitance(conducting, alpha) / bypass_capacitance(peak, alpha),
    }

    # operating point: arrays, spirals and currents for the generators
    point = data["operating_point"]
    finger = point["finger_width_um"]
    table = {"finger_width_um": finger}
    for name in ("switch", "lv_cascode", "hv_cascode"):
        width = point[f"{name}_width_um"]
        fingers = round(width / finger)
        if fingers < 2 or abs(fingers * finger - width) > 1e-6 * width:
            raise SizingError(f"{name} width {width} um is not whole {finger} um fingers")
        table[f"{name}_width_um"] = width
        table[f"{name}_fingers"] = fingers
    for name, rating in (("feed", point["feed_current_ma"]), ("series", 0.0)):
        try:
            width, space, inner, turns = inductor.geometry_for(
                point[f"{name}_nh"] * 1e-9, point[f"{name}_track_um"], point["spiral_space_um"],
                rating)
        except inductor.InductorError as error:
            raise SizingError(f"{name} spiral: {error}") from None
        table.update({f"{name}_nh": point[f"{name}_nh"], f"{name}_track_um": width,
                      f"{name}_space_um": space, f"{name}_inner_um": inner,
                      f"{name}_turns": turns})
    table["feed_current_ma"] = point["feed_current_ma"]
    for key in ("gate_bias_v", "gate_amplitude_v", "hv_gate_v", "lv_gate_v", "shunt_pf",
                "mid_pf", "series_c_pf", "output_pf", "hv_bypass_pf", "lv_bypass_pf",
                "drain_dc_ma", "drain_rms_ma"):
        table[key] = point[key]
    tables["operating_point"] = table

    # transformer example
    example = data["transformer_example"]
    watts = transformer_power(example["supply_v"], example["load_ohm"], example["turns_ratio"])
    tables["transformer_example"] = {
        "supply_v":    example["supply_v"],
        "load_ohm":    example["load_ohm"],
        "turns_ratio": example["turns_ratio"],
        "power_w":     watts,
        "power_dbm":   dbm(watts),
    }
    return tables


def _number(value):
    if isinstance(value, int) and not isinstance(value, bool):
        return str(value)
    text = f"{value:.6g}"
    if not any(mark in text for mark in ".en"):
        text += ".0"
    return text


NOTES = {
    "class_e":             "Class E load and shunt capacitance at the drain power target",
    "series_resonator":    "Series resonator L0 and C0",
    "output_match":        "Output pi match, series resonator to RFOUT",
    "interstage":          "Interstage, preamplifier drain to switch gate",
    "cascode_divider":     "Cascode gate bypass at both ends of the Cgd swing",
    "transformer_example": "Transformer example of the capacitive cross-coupling slides",
    "operating_point":     "Accepted operating point: arrays, drawable spirals, levels, currents",
}


def render(tables, source):
    lines = [f"# generated by python -m spokelay.sizing {source}, do not edit"]
    for name, values in tables.items():
        width = max(len(key) for key in values)
        lines += ["", f"# {NOTES[name]}", f"[{name}]"]
        lines += [f"{key:<{width}} = {_number(value)}" for key, value in values.items()]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m spokelay.sizing")
    parser.add_argument("input")
    parser.add_argument("output")
    args = parser.parse_args(argv)
    try:
        data = read_input(args.input)
    except SizingError as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 2
    try:
        tables = size(data)
    except SizingError as error:
        print(f"sizing: {args.input}: {error}", file=sys.stderr)
        return 2
    output = Path(args.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(render(tables, Path(args.input).as_posix()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
