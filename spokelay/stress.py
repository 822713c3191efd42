# ==============================================================================
# stress.py   MOS terminal-pair stress against the kit ratings
# ==============================================================================

import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from spokelay import kit
from spokelay.waveform import WaveformError, column, read_wrdata


class StressError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Devices and terminal pairs
# ------------------------------------------------------------------------------

# model library family of each rated device
DEVICES = {
    "sg13_lv_nmos": "lv",
    "sg13_hv_nmos": "hv",
    "sg13_lv_pmos": "lv",
    "sg13_hv_pmos": "hv",
}

# The ESD clamps are MOS with two ports and no d g s b to judge, so they are
# refused rather than passed over.
UNRATED = {"nmoscl_2", "nmoscl_4"}

# any other name of this form is a MOS the kit does not have
MOS_NAME = re.compile(r"[np]mos", re.IGNORECASE)

PAIRS = ("gs", "gd", "gb", "ds", "db", "sb")

CARD_LIMITS = {
    "gs": "VGS_MAX",
    "gd": "VGD_MAX",
    "gb": "VGB_MAX",
    "ds": "VDS_MAX",
    "db": "VDB_MAX",
    "sb": "VSB_MAX",
}

PAIR_WORDS = {
    "g": "gate",
    "d": "drain",
    "s": "source",
    "b": "body",
}

# ngspice folds gnd into node 0
GROUND = {"0", "gnd"}


# ------------------------------------------------------------------------------
# SPICE statements
# ------------------------------------------------------------------------------

def strip_comment(line):
    if line.lstrip().startswith("*"):
        return ""
    return re.split(r";|\s\$", line, maxsplit=1)[0].rstrip()


def statements(path, text):
    """Logical lines as [line number, text], continuations joined, comments dropped."""
    result = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = strip_comment(raw).strip()
        if not line:
            continue
        if line.startswith("+"):
            if not result:
                raise StressError(f"{path}:{number}: continuation line with nothing to continue")
            result[-1][1] += " " + line[1:].strip()
            continue
        result.append([number, line])
    return result


# ------------------------------------------------------------------------------
# Ratings from the model files
# ------------------------------------------------------------------------------

HEADER = re.compile(r"^\*\s*Maximum drain-source voltage:\s*(\S+)", re.IGNORECASE)
PARAMETER = re.compile(r"(\w+)\s*=\s*('[^']*'|\S+)")


def model_folder(kit_name=kit.KIT):
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise StressError("PDK_ROOT is not set, so the kit ratings cannot be read")
    folder = Path(root) / kit_name / "libs.tech/ngspice/models"
    if not folder.is_dir():
        raise StressError(f"{folder} does not exist; PDK_ROOT must hold {kit_name} with its ngspice models")
    return folder


def read_model_file(path):
    path = Path(path)
    if not path.is_file():
        raise StressError(f"{path}: model file is missing")
    return path.read_text(errors="replace")


def header_limits(path, text):
    """Line numbers and values of the 'Maximum drain-source voltage' headers."""
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        match = HEADER.match(line.strip())
        if match:
            try:
                found.append((number, float(match.group(1))))
            except ValueError:
                raise StressError(f"{path}:{number}: cannot read the maximum drain-source "
                                  f"voltage '{match.group(1)}'") from None
    return found


def card_models(path, text, device):
    """Model names that the device subcircuit instantiates."""
    names = []
    inside = False
    for number, line in statements(path, text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == device:
            inside = True
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("n"):
            head = re.split(r"\s+\S+\s*=", line, maxsplit=1)[0].split()
            if head[-1].lower() not in names:
                names.append(head[-1].lower())
    return names


def model_cards(path, text):
    """Every .model card as {name: (line number, {parameter: text})}."""
    cards = {}
    for number, line in statements(path, text):
        words = line.split()
        if words[0].lower() != ".model" or len(words) < 3:
            continue
        parameters = {key.upper(): value for key, value in PARAMETER.findall(line)}
        cards[words[1].lower()] = (number, parameters)
    return cards


def ratings(device, folder=None):
    """Peak voltage allowed on each terminal pair of a kit MOS, by pair."""
    device = device.lower()
    if device not in DEVICES:
        raise StressError(f"no rating for device '{device}' (rated devices: {', '.join(DEVICES)})")
    folder = model_folder() if folder is None else Path(folder)
    family = DEVICES[device]

    # subcircuits that name the cards
    models = []
    for name in (f"sg13g2_mos{family}_mod.lib", f"sg13g2_mos{family}_mod_mismatch.lib"):
        path = folder / name
        for model in card_models(path, read_model_file(path), device):
            if model not in models:
                models.append(model)
    if not models:
        raise StressError(f"{folder}: no subcircuit of {device} names a model card")

    # cards and the headers above them
    parm_path = folder / f"sg13g2_mos{family}_parm.lib"
    parm_text = read_model_file(parm_path)
    cards = model_cards(parm_path, parm_text)
    parm_headers = header_limits(parm_path, parm_text)
    corner_path = folder / f"cornerMOS{family}.lib"
    headers = [value for _, value in header_limits(corner_path, read_model_file(corner_path))]

    # The dc and rf cards of one device are merged by taking the least of
    # each limit. They agree in the installed kit, and a card that disagreed
    # could only tighten the rating.
    limits = {}
    for model in models:
        if model not in cards:
            raise StressError(f"{parm_path}: no .model card {model} for {device}")
        number, parameters = cards[model]
        for pair, key in CARD_LIMITS.items():
            if key not in parameters:
                raise StressError(f"{parm_path}:{number}: card {model} has no {key}")
            try:
                value = float(parameters[key])
            except ValueError:
                raise StressError(f"{parm_path}:{number}: card {model} has {key} = "
                                  f"'{parameters[key]}', not a number") from None
            if value <= 0:
                raise StressError(f"{parm_path}:{number}: card {model} has {key} = {value}")
            limits[pair] = min(value, limits.get(pair, value))
        above = [value for line, value in parm_headers if line < number]
        if above:
            headers.append(above[-1])

    # The lv headers state 1.5 V against 1.6 V on the cards of both NMOS and
    # PMOS, so the least wins.
    if not headers:
        raise StressError(f"{folder}: no 'Maximum drain-source voltage' header for {device}")
    limits["ds"] = min(limits["ds"], min(headers))
    return limits


def rating_table(folder=None):
    return {device: ratings(device, folder) for device in DEVICES}


# ------------------------------------------------------------------------------
# MOS instances of a netlist
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Device:
    name:   str
    model:  str
    drain:  str
    gate:   str
    source: str
    body:   str

    def node(self, terminal):
        return {"d": self.drain, "g": self.gate, "s": self.source, "b": self.body}[terminal]


@dataclass
class Instance:
    name:  str
    nodes: list
    model: str
    where: str


@dataclass
class Subcircuit:
    name:      str
    ports:     list
    instances: list
    where:     str


def read_netlist(path, seen=None):
    """Top-level X instances, subcircuits and global nodes, with includes followed."""
    path = Path(path)
    if not path.is_file():
        raise StressError(f"{path}: netlist is missing")
    seen = set() if seen is None else seen
    if path.resolve() in seen:
        raise StressError(f"{path}: included twice")
    seen.add(path.resolve())

    top, subcircuits, globals_ = [], {}, set()
    current = None
    in_control = False
    for number, line in statements(path, path.read_text(errors="replace")):
        where = f"{path}:{number}"
        words = line.split()
        keyword = words[0].lower()

        # control blocks and dot cards
        if in_control:
            in_control = keyword != ".endc"
            continue
        if keyword == ".control":
            in_control = True
            continue
        if keyword == ".end":
            break
        if keyword == ".subckt":
            if current is not None:
                raise StressError(f"{where}: .subckt inside .subckt {current.name}")
            if len(words) < 2:
                raise StressError(f"{where}: .subckt without a name")
            ports = re.split(r"\s+(params:|\S+\s*=)", line, maxsplit=1, flags=re.IGNORECASE)[0]
            name = words[1].lower()
            if name in subcircuits:
                raise StressError(f"{where}: subcircuit {name} is defined twice")
            current = Subcircuit(name, [p.lower() for p in ports.split()[2:]], [], where)
            continue
        if keyword == ".ends":
            if current is None:
                raise StressError(f"{where}: .ends without .subckt")
            subcircuits[current.name] = current
            current = None
            continue
        if keyword == ".global":
            globals_.update(word.lower() for word in words[1:])
            continue
        if keyword in (".include", ".inc"):
            if len(words) < 2:
                raise StressError(f"{where}: .include without a file")
            included = path.parent / words[1].strip("'\"")
            more_top, more_subcircuits, more_globals = read_netlist(included, seen)
            if current is not None and more_top:
                raise StressError(f"{where}: an include inside .subckt {current.name} holds instances")
            for name, subcircuit in more_subcircuits.items():
                if name in subcircuits:
                    raise StressError(f"{subcircuit.where}: subcircuit {name} is defined twice")
                subcircuits[name] = subcircuit
            top.extend(more_top)
            globals_.update(more_globals)
            continue

        # The kit MOS are subcircuits, which ngspice places only as X. An M
        # line naming one, as the kit's LVS netlists do, is refused because it
        # would otherwise go unjudged.
        if keyword.startswith("m"):
            head = re.split(r"\s+\S+\s*=", line, maxsplit=1)[0].split()
            model = head[-1].lower()
            if MOS_NAME.search(model):
                raise StressError(f"{where}: {model} placed as {head[0]}, but the kit MOS "
                                  f"are subcircuits and are read only as X instances")
            continue

        # subcircuit instances
        if keyword.startswith("x"):
            head = re.split(r"\s+(params:|\S+\s*=)", line, maxsplit=1, flags=re.IGNORECASE)[0].split()
            if len(head) < 3:
                raise StressError(f"{where}: cannot read instance '{line}'")
            instance = Instance(head[0].lower(), [n.lower() for n in head[1:-1]], head[-1].lower(), where)
            if instance.model in UNRATED:
                raise StressError(f"{where}: no rating is read for {instance.model}")
            if instance.model in DEVICES and len(instance.nodes) != 4:
                raise StressError(f"{where}: {instance.model} needs nodes d g s b, "
                                  f"found {len(instance.nodes)}")
            (top if current is None else current.instances).append(instance)

    if current is not None:
        raise StressError(f"{current.where}: .subckt {current.name} has no .ends")
    return top, subcircuits, globals_


def devices(netlist, prefix="", ports=None):
    """Every rated MOS with its node names as ngspice gives them in a bench.

    A netlist with top-level instances is read as the bench itself. A cell
    netlist is read as its top subcircuit placed under prefix (xdut.), with
    each port on the bench node of the same name unless ports maps it."""
    top, subcircuits, globals_ = read_netlist(netlist)
    ports = {key.lower(): value.lower() for key, value in (ports or {}).items()}
    if prefix and not prefix.endswith("."):
        prefix += "."
    prefix = prefix.lower()

    def shared(node):
        if node in GROUND:
            return "0"
        if node in globals_:
            return node
        return None

    # bench or top cell
    if top:
        if prefix or ports:
            raise StressError(f"{netlist}: a bench netlist takes no prefix or port map")
        instances = top
        scope = ""

        def outer(node):
            return shared(node) or node
    else:
        used = {instance.model for subcircuit in subcircuits.values()
                for instance in subcircuit.instances}
        tops = [name for name in subcircuits if name not in used]
        if len(tops) != 1:
            raise StressError(f"{netlist}: expected one top subcircuit, found "
                              f"{len(tops)} ({' '.join(tops) or 'none'})")
        cell = subcircuits[tops[0]]
        unknown = sorted(set(ports) - set(cell.ports))
        if unknown:
            raise StressError(f"{netlist}: {cell.name} has no port {' '.join(unknown)}")
        instances = cell.instances
        scope = prefix

        def outer(node):
            if shared(node):
                return shared(node)
            if node in cell.ports:
                return shared(ports.get(node, node)) or ports.get(node, node)
            return prefix + node

    # hierarchy walk
    found = []

    def walk(instances, scope, name_of, stack):
        for instance in instances:
            full = scope + instance.name
            nodes = [name_of(node) for node in instance.nodes]
            if instance.model in DEVICES:
                found.append(Device(full, instance.model, *nodes))
                continue
            subcircuit = subcircuits.get(instance.model)
            if subcircuit is None and MOS_NAME.search(instance.model):
                raise StressError(f"{instance.where}: no rating for device '{instance.model}' "
                                  f"(rated devices: {', '.join(DEVICES)})")
            if subcircuit is None:
                continue
            if instance.model in stack:
                raise StressError(f"{instance.where}: subcircuit {instance.model} instantiates itself")
            if len(nodes) != len(subcircuit.ports):
                raise StressError(f"{instance.where}: {len(nodes)} nodes for the "
                                  f"{len(subcircuit.ports)} ports of {subcircuit.name}")
            mapping = dict(zip(subcircuit.ports, nodes))

            def inner(node, mapping=mapping, full=full):
                return shared(node) or mapping.get(node) or f"{full}.{node}"

            walk(subcircuit.instances, full + ".", inner, stack | {instance.model})

    walk(instances, scope, outer, frozenset())
    if not found:
        raise StressError(f"{netlist}: no {' or '.join(DEVICES)} instance")
    return found


def saved_vectors(netlist, prefix="", ports=None):
    """The v(node) vectors a bench must write for the stress of a netlist."""
    nodes = []
    for device in devices(netlist, prefix, ports):
        for node in (device.drain, device.gate, device.source, device.body):
            if node != "0" and node not in nodes:
                nodes.append(node)
    return [f"v({node})" for node in nodes]


# ------------------------------------------------------------------------------
# Stress from waveforms
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Peak:
    device: Device
    pair:   str
    peak:   float     # V, magnitude
    signed: float     # V, v(first) - v(second) where the magnitude peaks
    rating: float     # V
    ratio:  float

    def words(self):
        first, second = (PAIR_WORDS[terminal] for terminal in self.pair)
        return (f"worst device {self.device.name} ({self.device.model}), {first} to {second}, "
                f"peak {self.signed:+.4f} V against a rating of {self.rating:.4f} V")


def node_voltage(waves, node):
    if node == "0":
        return np.zeros_like(column(waves, "time"))
    try:
        return column(waves, f"v({node})")
    except WaveformError:
        pass
    try:
        return column(waves, node)
    except WaveformError:
        raise StressError(f"node {node} is not in the waveform file "
                          f"(columns: {' '.join(waves)})") from None


def pair_voltage(device, waves, pair):
    return node_voltage(waves, device.node(pair[0])) - node_voltage(waves, device.node(pair[1]))


def peaks(found, waves, start=None, folder=None):
    """Peak of every terminal pair of every device, over the samples from start on."""
    time = column(waves, "time")
    window = np.ones(len(time), dtype=bool) if start is None else time >= start
    if not window.any():
        raise StressError(f"no sample at or after the start time {start:g} s "
                          f"(the file ends at {time[-1]:g} s)")

    table = {model: ratings(model, folder) for model in sorted({d.model for d in found})}
    rows = []
    for device in found:
        for pair in PAIRS:
            difference = pair_voltage(device, waves, pair)[window]
            index = int(np.argmax(np.abs(difference)))
            peak = abs(float(difference[index]))
            rating = table[device.model][pair]
            rows.append(Peak(device, pair, peak, float(difference[index]), rating, peak / rating))
    return rows


def worst(rows):
    if not rows:
        raise StressError("no terminal pair to judge")
    highest = rows[0]
    for row in rows[1:]:
        if row.ratio > highest.ratio:
            highest = row
    return highest


def stress(netlist, wavefile, prefix="", ports=None, start=None, folder=None):
    """Terminal pair with the highest peak over rating, over every MOS of a netlist."""
    found = devices(netlist, prefix, ports)
    try:
        waves = read_wrdata(wavefile)
    except WaveformError as error:
        raise StressError(str(error)) from None
    return worst(peaks(found, waves, start, folder))


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def port_map(items):
    ports = {}
    for item in items:
        name, sign, node = item.partition("=")
        if not sign or not name or not node:
            raise StressError(f"--port takes PORT=NODE, not '{item}'")
        ports[name] = node
    return ports


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m spokelay.stress")
    parser.add_argument("netlist")
    parser.add_argument("wavefile")
    parser.add_argument("--prefix", default="", help="instance path of the cell in the bench (xdut.)")
    parser.add_argument("--port", action="append", default=[], metavar="PORT=NODE",
                        help="bench node of a cell port (VSS=0), repeated")
    parser.add_argument("--start", type=float, default=None, help="start of the window, s")
    args = parser.parse_args(argv)
    try:
        highest = stress(args.netlist, args.wavefile, args.prefix, port_map(args.port), args.start)
    except (StressError, WaveformError, kit.KitError) as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1
    print(f"stress_ratio = {highest.ratio:.4f}")
    print(highest.words())
    return 0


if __name__ == "__main__":
    sys.exit(main())
