# ==============================================================================
# pelgrom.py   Pelgrom mismatch and the lv gate's hand sigma
# ==============================================================================

import argparse
import math
import re
import shutil
import sys
import tempfile
from pathlib import Path

import numpy as np

from spokelay import kit, resistance, spice, stage

BOLTZMANN = 1.380649e-23
CHARGE    = 1.602176634e-19

MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
KIT_FILES = {"lv": "sg13g2_moslv_mismatch.lib", "hv": "sg13g2_moshv_mismatch.lib"}

# The kit's pnpMPA (sg13g2_hbt_mod_mismatch.lib) has no agauss term, so the
# bandgap's pnp area ratio is exact in a mismatch run and has no term here.

# rppd local variation, relative sigma = sqrt(AREA^2/(W L) + EDGE^2/(W^2 L)), W
# and L in um. Fitted to rppd_study() (40 seeds of res_typ_mismatch, 20 copies
# each of w/l = 0.5/10, 2/40, 0.5/40 and 2/10 um). The area law alone does not
# hold because a narrow resistor adds a width edge term. Note that the kit
# draws nsmm_rsh, nsmm_w and nsmm_l as gauss(1, 1), so a mismatch run also shifts
# every rppd by about one sigma (+0.18 % at 0.5/10 um) and the spreads are taken
# about each size's own mean.
RPPD_AREA = 1.5e-2        # um
RPPD_EDGE = 0.9e-2        # um^1.5

# rppd resistance of the project's schematic writer (kit expression, b=0)
RPPD_WIDTH_BIAS = 0.006   # um
RPPD_HEADS      = 70.0    # ohm um, both heads

DIODE_STEP = 0.01         # relative current step of the gm/Id difference


class MismatchError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Kit parameters
# ------------------------------------------------------------------------------

def kit_parameters(models_dir=None):
    """Pelgrom coefficients of every MOS model: vt in V um, beta relative um."""
    if models_dir is None:
        try:
            models_dir = kit.pdk_root() / "libs.tech/ngspice/models"
        except kit.KitError as error:
            raise MismatchError(str(error)) from None
    directory = Path(models_dir)
    if not directory.is_dir():
        raise MismatchError(f"{directory}: model directory is missing")

    params = {}
    for flavour, name in KIT_FILES.items():
        path = directory / name
        if not path.is_file():
            raise MismatchError(f"{path}: mismatch library is missing")
        lines = path.read_text().splitlines()
        for kind in ("nmos", "pmos"):
            model = f"sg13_{flavour}_{kind}"
            params[model] = {
                "vt":   _kit_value(path, lines, f"sg13g2_{flavour}_{kind}_delvto_mm"),
                "beta": _kit_value(path, lines, f"sg13g2_{flavour}_{kind}_factuo_mm"),
            }
    return params


def _kit_value(path, lines, name):
    values = []
    for number, line in enumerate(lines, 1):
        if line.lstrip().startswith("*") or not re.search(rf"\b{name}\b", line):
            continue
        match = re.fullmatch(rf"\s*\.param\s+{name}\s*=\s*(\S+)\s*", line, re.IGNORECASE)
        if match is None:
            raise MismatchError(f"{path}:{number}: cannot read '{line.strip()}'")
        try:
            value = float(match.group(1))
        except ValueError:
            raise MismatchError(f"{path}:{number}: {name} = {match.group(1)} "
                                "is not a number") from None
        if not math.isfinite(value) or value <= 0:
            raise MismatchError(f"{path}:{number}: {name} = {value} must be positive")
        values.append(value)
    if len(values) != 1:
        raise MismatchError(f"{path}: {name} is defined {len(values)} times")
    return values[0]


# ------------------------------------------------------------------------------
# Pelgrom's law
# ------------------------------------------------------------------------------

def _coefficient(params, model, key, w_um, l_um):
    if model not in params:
        raise MismatchError(f"no mismatch parameters for {model}")
    if not (w_um > 0 and l_um > 0):
        raise MismatchError(f"{model} of {w_um} x {l_um} um has no area")
    return params[model][key] / math.sqrt(w_um * l_um)


def sigma_vt(params, model, w_um, l_um):
    """Threshold sigma of one device in V."""
    return _coefficient(params, model, "vt", w_um, l_um)


def sigma_beta(params, model, w_um, l_um):
    """Relative current factor sigma of one device."""
    return _coefficient(params, model, "beta", w_um, l_um)


def current_sigma(params, model, w_um, l_um, gm_id):
    """Relative drain current sigma of one device at fixed VGS."""
    if not gm_id > 0:
        raise MismatchError(f"gm/Id of {gm_id} must be positive")
    return math.hypot(gm_id * sigma_vt(params, model, w_um, l_um),
                      sigma_beta(params, model, w_um, l_um))


def pair_offset(params, input, load, gm_id_in, gm_id_load):
    """Input offset sigma in V of a differential pair with a mirror load.
    input and load are (model, w_um, l_um) of one half."""
    if not (gm_id_in > 0 and gm_id_load > 0):
        raise MismatchError("gm/Id of the pair and the load must be positive")
    vt_in = sigma_vt(params, *input)
    beta_in = sigma_beta(params, *input)
    vt_load = sigma_vt(params, *load)
    beta_load = sigma_beta(params, *load)
    return math.sqrt(2 * vt_in ** 2 + 2 * (beta_in / gm_id_in) ** 2
                     + 2 * (gm_id_load / gm_id_in * vt_load) ** 2
                     + 2 * (beta_load / gm_id_in) ** 2)


def rppd_sigma(w_um, l_um):
    """Relative resistance sigma of one rppd."""
    if not (w_um > 0 and l_um > 0):
        raise MismatchError(f"rppd of {w_um} x {l_um} um has no area")
    return math.sqrt(RPPD_AREA ** 2 / (w_um * l_um) + RPPD_EDGE ** 2 / (w_um ** 2 * l_um))


def rppd_ohm(w_um, l_um, sheet):
    return sheet * l_um / (w_um + RPPD_WIDTH_BIAS) + RPPD_HEADS / w_um


# ------------------------------------------------------------------------------
# gm/Id of a diode-connected device
# ------------------------------------------------------------------------------

DIODE_DECK = """\
* gm/Id of diode-connected devices
.lib cornerMOSlv.lib {corner}
.lib cornerMOShv.lib {corner}
.temp {temp}
{devices}
.control
op
{prints}
.endc
.end
"""


def gm_over_id(model, w_um, l_um, current, corner="mos_tt", temp=27, workdir=None):
    """gm/Id in 1/V of one device, gate on drain, fed by current in A."""
    return _diode_runs([(model, w_um, l_um, current)], corner, temp, workdir)[0]


def _diode_runs(points, corner, temp, workdir):
    """gm/Id of each (model, w_um, l_um, current) from one ngspice run, by a
    central difference of ln Id over VGS."""
    devices, prints = [], []
    for index, (model, w_um, l_um, current) in enumerate(points):
        if model not in MODELS:
            raise MismatchError(f"no gm/Id deck for model {model}")
        if not (w_um > 0 and l_um > 0 and current > 0):
            raise MismatchError(f"{model} {w_um} x {l_um} um at {current} A is not a device")
        for side, scale in (("lo", 1 - DIODE_STEP), ("hi", 1 + DIODE_STEP)):
            node = f"d{index}{side}"
            # the PMOS source sits at ground and its drain below it
            feed = f"0 {node}" if model.endswith("nmos") else f"{node} 0"
            devices += [f"i{index}{side} {feed} {current * scale:.6e}",
                        f"xm{index}{side} {node} {node} 0 0 {model} w={w_um}u l={l_um}u "
                        "ng=1 m=1"]
            prints.append(f"echo v{index}{side} = $&v({node})")
    text = DIODE_DECK.format(corner=corner, temp=temp, devices="\n".join(devices),
                             prints="\n".join(prints))

    if workdir is None:
        folder, keep = Path(tempfile.mkdtemp(prefix="gm_id_")), False
    else:
        Path(workdir).mkdir(parents=True, exist_ok=True)
        folder, keep = Path(tempfile.mkdtemp(prefix="gm_id_", dir=workdir)), True
    (folder / "diode.sp").write_text(text)
    try:
        log = spice.run("diode.sp", folder, timeout=300)
    except spice.SpiceError as error:
        raise MismatchError(str(error)) from None

    ratios = []
    for index, point in enumerate(points):
        low = _printed(log, f"v{index}lo", folder)
        high = _printed(log, f"v{index}hi", folder)
        step = high - low if point[0].endswith("nmos") else low - high
        if not step > 0:
            raise MismatchError(f"{point[0]} {point[1]} x {point[2]} um: VGS does not rise "
                                f"with current; see {folder / 'ngspice.log'}")
        ratios.append(math.log((1 + DIODE_STEP) / (1 - DIODE_STEP)) / step)
    if not keep:
        shutil.rmtree(folder, ignore_errors=True)
    return ratios


def _printed(log, name, folder):
    # the line is matched whole, because an empty echo would otherwise run
    # into the next line
    found = re.findall(rf"^{name}[ \t]*=[ \t]*(\S+)[ \t]*$", log, re.MULTILINE)
    try:
        value = float(found[0]) if len(found) == 1 else math.nan
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise MismatchError(f"{name} not printed, the operating point did not converge; "
                            f"see {folder / 'ngspice.log'}")
    return value


# ------------------------------------------------------------------------------
# Netlist sizes
# ------------------------------------------------------------------------------

def read_devices(netlist):
    """Instances of an xschem netlist by name without the X prefix, each
    with its model and numeric parameters (w and l in um, a MOS device's m
    applied to w)."""
    path = Path(netlist)
    if not path.is_file():
        raise MismatchError(f"{path}: netlist is missing")
    devices = {}
    for _, line in resistance.logical_lines(path):
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X"):
            continue
        plain = [field for field in fields[1:] if "=" not in field]
        values = {}
        for field in fields:
            if "=" in field:
                key, text = field.split("=", 1)
                try:
                    values[key.lower()] = resistance.spice_number(text, path)
                except resistance.GateError:
                    values[key.lower()] = text
        if not plain:
            raise MismatchError(f"{path}: {fields[0]} has no model")
        device = {"model": plain[-1], **values}
        if not isinstance(values.get("m", 1.0), float):
            raise MismatchError(f"{path}: {fields[0]} has m={values['m']}")
        if all(isinstance(values.get(key), float) for key in ("w", "l")):
            parallel = values.get("m", 1.0) if device["model"] in MODELS else 1.0
            device["w"] = values["w"] * 1e6 * parallel
            device["l"] = values["l"] * 1e6
        devices[fields[0][1:].upper()] = device
    return devices


# ------------------------------------------------------------------------------
# lv gate level
# ------------------------------------------------------------------------------

BANDGAP   = ("M20", "M21", "M22", "M23", "M24", "M25", "M26", "M27", "M28", "M29")
REGULATOR = ("M47", "M48", "M49", "M50", "M51")
RESISTORS = ("R3", "R4", "R5", "R6", "R7", "R8", "R9")
CORNERS   = ("tt", "ss_hot", "ff_cold")


def lv_gate(netlist, corner, va, params=None, workdir=None):
    """One sigma of the lv gate level GM by contribution, with V(a) the
    bandgap's node a at the corner in V."""
    if corner not in CORNERS:
        raise MismatchError(f"corner {corner} is not one of {', '.join(CORNERS)}")
    if not (isinstance(va, (int, float)) and 0 < va < 1.5):
        raise MismatchError(f"V(a) of {va} V is not a pnp base-emitter voltage")
    if params is None:
        params = kit_parameters()
    devices = read_devices(netlist)
    missing = [name for name in BANDGAP + REGULATOR + RESISTORS + ("Q1",)
               if name not in devices]
    if missing:
        raise MismatchError(f"{netlist}: {', '.join(missing)} missing")
    for name in BANDGAP + REGULATOR:
        if devices[name]["model"] not in MODELS or "w" not in devices[name]:
            raise MismatchError(f"{netlist}: {name} is not a sized MOS device")
    for name in RESISTORS:
        if (devices[name]["model"] != "rppd" or "w" not in devices[name]
                or devices[name].get("m", 1.0) != 1.0):
            raise MismatchError(f"{netlist}: {name} is not a single sized rppd")
    for first, second in (("M20", "M21"), ("M26", "M27"), ("M28", "M29"), ("M48", "M49"),
                          ("M50", "M51")):
        if _size(devices, first) != _size(devices, second):
            raise MismatchError(f"{netlist}: {first} and {second} differ in size")

    # operating point
    values = stage.corner_values(corner)
    thermal = BOLTZMANN * (values["temp"] + 273.15) / CHARGE
    ohm = {name: rppd_ohm(devices[name]["w"], devices[name]["l"], values["rppd"])
           for name in RESISTORS}
    sigma = {name: rppd_sigma(devices[name]["w"], devices[name]["l"]) for name in RESISTORS}
    units = _pnp_ratio(devices, netlist)
    ctat = va / ohm["R4"]
    ptat = thermal * math.log(units) / ohm["R3"]
    branch = ctat + ptat

    def ratio(name):
        return devices[name]["w"] / devices[name]["l"]

    output = branch * ratio("M22") / ratio("M20")
    pair_tail = branch * ratio("M23") / ratio("M20") * ratio("M25") / ratio("M24")
    regulator_tail = branch * ratio("M47") / ratio("M20")
    vref = ohm["R6"] * output
    top = ohm["R7"] + ohm["R8"]
    gain = (top + ohm["R9"]) / ohm["R9"]
    level = gain * vref

    names = ("M20", "M22", "M26", "M28", "M48", "M50")
    currents = dict(zip(names, (branch, output, pair_tail / 2, pair_tail / 2,
                                regulator_tail / 2, regulator_tail / 2)))
    points = [(devices[name]["model"], *_size(devices, name), currents[name]) for name in names]
    gm_id = dict(zip(names, _diode_runs(points, values["mos"], values["temp"], workdir)))

    def device(name):
        return (devices[name]["model"], *_size(devices, name))

    def current(name):
        return current_sigma(params, *device(name), gm_id[name])

    # contributions at GM
    scale = ohm["R6"] * output / branch
    mirror = current("M20")
    parts = {}
    parts["bandgap_pair"] = gain * scale * (1 / ohm["R3"] + 1 / ohm["R4"]) * pair_offset(
        params, device("M26"), device("M28"), gm_id["M26"], gm_id["M28"])
    # A mirror error moves both branch a and the PTAT current, so the term
    # referred to the mean of M20 and M21 is 1/ln(N) + 1/2, twice the PTAT part
    # alone. A DC run of the bandgap with M20 and M21 split by 1 % agrees.
    parts["mirror_ratio"] = gain * vref * (1 / math.log(units) + 0.5) * math.sqrt(2) * mirror
    parts["mirror_output"] = gain * vref * math.sqrt(current("M22") ** 2 + mirror ** 2 / 2)
    parts["regulator_pair"] = gain * pair_offset(
        params, device("M48"), device("M50"), gm_id["M48"], gm_id["M50"])
    # R4 and R5 also split the current between Q1 and Q2, so they enter with
    # 1/ln(N) and 1 + 1/ln(N), not only through the CTAT current
    parts["bandgap_resistors"] = gain * math.sqrt(
        (vref * sigma["R6"]) ** 2 + (scale * ptat * sigma["R3"]) ** 2
        + (scale * ctat) ** 2 * ((sigma["R4"] / math.log(units)) ** 2
                                 + ((1 + 1 / math.log(units)) * sigma["R5"]) ** 2))
    top_sigma = math.hypot(ohm["R7"] * sigma["R7"], ohm["R8"] * sigma["R8"]) / top
    parts["divider"] = level * top / (top + ohm["R9"]) * math.hypot(top_sigma, sigma["R9"])
    total = math.sqrt(sum(value ** 2 for value in parts.values()))

    return {
        "corner": corner, "va_v": va, "gain": gain, "vref_v": vref, "level_v": level,
        "units": units, "currents_a": {"branch": branch, "ptat": ptat, "pair_tail": pair_tail,
                                       "regulator_tail": regulator_tail},
        "gm_id": gm_id,
        "contributions": {name: {"v": value, "percent": 100 * value / level}
                          for name, value in parts.items()},
        "total": {"v": total, "percent": 100 * total / level},
    }


def _size(devices, name):
    return devices[name]["w"], devices[name]["l"]


def _pnp_ratio(devices, netlist):
    def area(device):
        return device.get("a", 0.0) * device.get("m", 1.0)

    reference = area(devices["Q1"])
    units = sum(area(device) for name, device in devices.items()
                if name.startswith("Q2") and device["model"] == devices["Q1"]["model"])
    if not (reference > 0 and units > reference):
        raise MismatchError(f"{netlist}: the Q2 pnps must have more area than Q1")
    return units / reference


# ------------------------------------------------------------------------------
# rppd study
# ------------------------------------------------------------------------------

STUDY_SIZES  = ((0.5, 10.0), (2.0, 40.0), (0.5, 40.0), (2.0, 10.0))
STUDY_SEEDS  = range(1, 41)
STUDY_COPIES = 20


def rppd_study(workdir, seeds=STUDY_SEEDS, sizes=STUDY_SIZES, copies=STUDY_COPIES):
    """Relative sigma of rppd at each (w_um, l_um) over the seeds of the kit's
    res_typ_mismatch, and the area and edge terms fitted to them."""
    workdir = Path(workdir)
    nominal = _rppd_run(workdir / "nominal", sizes, 1, None)[:, 0]
    samples = np.array([_rppd_run(workdir / f"seed_{seed}", sizes, copies, seed)
                        for seed in seeds])
    relative = samples / nominal[None, :, None] - 1
    spread = relative.transpose(1, 0, 2).reshape(len(sizes), -1).std(axis=1, ddof=1)

    terms = np.array([[1 / (w * l), 1 / (w * w * l)] for w, l in sizes])
    fit, *_ = np.linalg.lstsq(terms, spread ** 2, rcond=None)
    if np.any(fit <= 0):
        raise MismatchError(f"rppd spreads {spread} do not fit area and edge terms")
    return {"spread": {size: float(value) for size, value in zip(sizes, spread)},
            "area": float(math.sqrt(fit[0])), "edge": float(math.sqrt(fit[1]))}


def _rppd_run(folder, sizes, copies, seed):
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    lines = ["* rppd local variation",
             f".lib cornerRES.lib {'res_typ' if seed is None else 'res_typ_mismatch'}"]
    if seed is not None:
        lines.append(f".options seed={seed}")
    nodes = []
    for index, (w_um, l_um) in enumerate(sizes):
        for copy in range(copies):
            node = f"n{index}_{copy}"
            nodes.append(node)
            lines += [f"i{node} 0 {node} 1u",
                      f"xr{node} {node} 0 0 rppd w={w_um}e-6 l={l_um}e-6 m=1 b=0"]
    lines += [".control", "op", *(f"echo {node} = $&v({node})" for node in nodes),
              ".endc", ".end"]
    (folder / "rppd.sp").write_text("\n".join(lines) + "\n")
    try:
        log = spice.run("rppd.sp", folder, timeout=300)
    except spice.SpiceError as error:
        raise MismatchError(str(error)) from None
    values = [_printed(log, node, folder) for node in nodes]
    return np.array(values).reshape(len(sizes), copies)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m spokelay.pelgrom",
                                     description="rppd local variation over seeds")
    parser.add_argument("workdir")
    args = parser.parse_args(argv)
    try:
        found = rppd_study(args.workdir)
    except MismatchError as error:
        print(f"error: {error}")
        return 1
    for (w_um, l_um), value in found["spread"].items():
        fitted = rppd_sigma(w_um, l_um)
        print(f"w {w_um:4.1f} um  l {l_um:5.1f} um  sigma {100 * value:.3f} %  "
              f"law {100 * fitted:.3f} %")
    print(f"area {100 * found['area']:.2f} % um  edge {100 * found['edge']:.2f} % um^1.5")
    return 0


if __name__ == "__main__":
    sys.exit(main())
