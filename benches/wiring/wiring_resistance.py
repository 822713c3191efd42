#!/usr/bin/env python3
# ==============================================================================
# wiring_resistance.py   Lumped wiring resistance of the switch cell nets
# ==============================================================================

import argparse
import shutil
import sys
from dataclasses import dataclass
from pathlib import Path

from spokelay import kit, resistance, spice
from spokelay.resistance import GateError

SWITCH = "sg13_lv_nmos"
CASCODE = "sg13_hv_nmos"
ARRAYS = {"switch": SWITCH, "cascode": CASCODE}


@dataclass(frozen=True)
class Figure:
    net: str
    array: str                 # array whose terminals take the current in
    kind: str
    port: str = None
    sink_array: str = None     # array whose terminals take it out, where there is no port
    sink_kind: str = None


FIGURES = {
    "drain":  Figure("D",   "cascode", "hv drain",  port="D"),
    "source": Figure("VSS", "switch",  "lv source", port="VSS"),
    "mid":    Figure("mid", "switch",  "lv drain",  sink_array="cascode", sink_kind="hv source"),
}

# strap table rows of each figure: trunks per array, trunk extensions, bus
STRAPS = {
    "drain":  ({"cascode": "cascode drain trunk"}, "D trunk extension", "D bus"),
    "source": ({"switch": "switch source trunk"}, "VSS trunk extension", "VSS bus"),
    "mid":    ({"switch": "switch drain trunk", "cascode": "cascode source trunk"},
               "mid trunk extension", None),
}


# ------------------------------------------------------------------------------
# Terminals and widths
# ------------------------------------------------------------------------------

def terminals(netlist, net, model):
    """Drain or source node on the net of every instance of the model.

    Magic writes drain and source in either order, so the one on the net is taken.
    """
    nodes = []
    for device in netlist.devices:
        if device.model != model:
            continue
        ends = [node for node in (device.drain, device.source) if resistance.on_net(node, net)]
        if len(ends) == 2:
            raise GateError(f"{netlist.path}: {device.name} has drain and source on net {net}")
        nodes += ends
    return nodes


def array_widths(netlist):
    """Width of each array in um, every instance of its model counted."""
    widths = {}
    for array, model in ARRAYS.items():
        widths[array] = 1e6 * sum(device.width * device.multiplier
                                  for device in netlist.devices if device.model == model)
        if widths[array] <= 0:
            raise GateError(f"{netlist.path}: no {model} instance for the {array} array")
    return widths


def effective_um(name, widths):
    """Width that R x W uses: the array's own, or for mid the harmonic mean of both.

    The harmonic mean splits the mid figure equally between the two arrays.
    """
    if name == "mid":
        return 2.0 / (1.0 / widths["switch"] + 1.0 / widths["cascode"])
    return widths[FIGURES[name].array]


def net_load(netlist, name):
    figure = FIGURES[name]
    sources = terminals(netlist, figure.net, ARRAYS[figure.array])
    sinks = None
    if figure.sink_array is not None:
        sinks = terminals(netlist, figure.net, ARRAYS[figure.sink_array])
    load = resistance.net_load(netlist, figure.net, sources, sinks, figure.port, figure.kind,
                               figure.sink_kind)
    return load, len(sources), len(sinks or [])


# ------------------------------------------------------------------------------
# Trunks and buses from the strap table
# ------------------------------------------------------------------------------

def named(rows, prefix):
    found = [row for row in rows if (str(row.get("name", "")) + " ").startswith(prefix + " ")]
    if not found:
        raise GateError(f"no '{prefix}' rows in the strap table")
    return found


def strap_parts(rows, name):
    """Trunk part of each array and the fixed part (extensions and bus), in ohm."""
    trunks, extension, bus = STRAPS[name]

    # trunks in parallel, each loaded evenly along its length
    trunk = {array: 1.0 / sum(1.0 / resistance.strap_ohm(row) for row in named(rows, prefix)) / 3
             for array, prefix in trunks.items()}

    # extensions carry the whole current
    fixed = 1.0 / sum(1.0 / resistance.strap_ohm(row) for row in named(rows, extension))

    # bus fed at its centre and tapped evenly by the trunks, as the gate bus
    if bus is not None:
        fixed += sum(resistance.strap_ohm(row) / 12 for row in named(rows, bus))
    return trunk, fixed


def scaled_ohm(result, name, switch_um, cascode_um):
    """Figure at new array widths, the arrays grown or shrunk by whole rows.

    The local part goes as 1 / W, each trunk part as W (its length follows the
    row count) and the fixed part stays.
    """
    if not (switch_um > 0 and cascode_um > 0):
        raise GateError(f"array widths {switch_um} and {cascode_um} um must be positive")
    drawn = {"switch": result["switch_width_um"], "cascode": result["cascode_width_um"]}
    wanted = {"switch": switch_um, "cascode": cascode_um}
    ohm = result[f"{name}_local_ohm_um"] / effective_um(name, wanted) + result[f"{name}_fixed_ohm"]
    for array in STRAPS[name][0]:
        ohm += result[f"{name}_{array}_trunk_ohm"] * wanted[array] / drawn[array]
    return ohm


# ------------------------------------------------------------------------------
# ngspice solution of the same network
# ------------------------------------------------------------------------------

def spice_ohm(load, workdir):
    """P / I^2 of the net's resistors with DC current sources at its terminals."""
    workdir = Path(workdir)
    if workdir.exists():
        shutil.rmtree(workdir)
    workdir.mkdir(parents=True)

    # plain node names for the vector expressions below
    names = {load.reference: "0"}

    def node(name):
        return names.setdefault(name, f"n{len(names)}")

    lines = [f"* wiring of net {load.net}, 1 A spread over its terminals"]
    for resistor in load.resistors:
        lines.append(f"{resistor.name} {node(resistor.first)} {node(resistor.second)} "
                     f"{resistor.ohm!r}")
    feeds = [(name, amps) for name, amps in sorted(load.current.items())
             if name != load.reference and amps]
    for number, (name, amps) in enumerate(feeds):
        lines.append(f"Iterm{number} 0 {node(name)} dc {amps!r}")
    lines += [".control", "op", "let wiring_power = 0"]
    lines += [f"let wiring_power = wiring_power + v({node(name)}) * {amps!r}"
              for name, amps in feeds]
    lines += ["print wiring_power", ".endc", ".end"]
    deck = workdir / "wiring.sp"
    deck.write_text("\n".join(lines) + "\n")
    log = spice.run(deck.name, workdir, timeout=600)
    return spice.echoed(log, ["wiring_power"])["wiring_power"]


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def figures(netlist_path, straps=None, spice_dir=None):
    netlist = resistance.read_netlist(netlist_path)
    rows = None if straps is None else resistance.read_straps(straps)
    widths = array_widths(netlist)
    result = {"switch_width_um": widths["switch"], "cascode_width_um": widths["cascode"]}

    # drain, source and mid
    for name, figure in FIGURES.items():
        load, count, sink_count = net_load(netlist, name)
        ohm = resistance.matrix_ohm(load)
        width = effective_um(name, widths)
        if figure.sink_array is None:
            result[f"{name}_terminals"] = count
        else:
            result[f"{name}_{figure.array}_terminals"] = count
            result[f"{name}_{figure.sink_array}_terminals"] = sink_count
        result[f"{name}_wiring_ohm"] = ohm
        result[f"{name}_wiring_ohm_um"] = ohm * width
        if spice_dir is not None:
            result[f"{name}_spice_ohm"] = spice_ohm(load, Path(spice_dir) / name)
        if rows is not None:
            trunk, fixed = strap_parts(rows, name)
            local = ohm - sum(trunk.values()) - fixed
            if local <= 0:
                raise GateError(f"trunks and bus of {name} in the strap table give "
                                f"{ohm - local:.4g} ohm, over the extracted {ohm:.4g} ohm")
            for array, value in trunk.items():
                result[f"{name}_{array}_trunk_ohm"] = value
            result[f"{name}_fixed_ohm"] = fixed
            result[f"{name}_local_ohm_um"] = local * width

    # gates
    for port, array in (("G", "switch"), ("GC", "cascode")):
        for key, value in resistance.net_figures(netlist, port, rows, array).items():
            result[f"{array}_{key}"] = value
        result[f"{array}_gate_wiring_ohm_um"] = result[f"{array}_gate_wiring_ohm"] * widths[array]
        result[f"{array}_gate_total_ohm_um"] = result[f"{array}_gate_total_ohm"] * widths[array]
    return result


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist")
    parser.add_argument("--straps", help="strap table for the trunk and bus parts")
    parser.add_argument("--widths", nargs=2, type=float, metavar=("SWITCH_UM", "CASCODE_UM"),
                        help="also give the figures at these array widths (needs --straps)")
    parser.add_argument("--spice", metavar="WORKDIR",
                        help="also solve each net with ngspice, one run folder per net")
    args = parser.parse_args(argv)
    try:
        if args.widths and not args.straps:
            raise GateError("--widths needs --straps for the trunk and bus parts")
        result = figures(args.netlist, args.straps, args.spice)
        if args.widths:
            wanted = dict(zip(("switch", "cascode"), args.widths))
            for name in FIGURES:
                result[f"{name}_scaled_ohm"] = scaled_ohm(result, name, *args.widths)
                result[f"{name}_scaled_rw_ohm"] = (result[f"{name}_wiring_ohm_um"]
                                                   / effective_um(name, wanted))
    except (GateError, kit.KitError, spice.SpiceError) as error:
        print(f"wiring_resistance: {error}", file=sys.stderr)
        return 1
    for key, value in result.items():
        text = f"{value:.4g}" if isinstance(value, float) else str(value)
        print(f"{key:30s} = {text}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
