# ==============================================================================
# resistance.py   Lumped resistance of extracted nets and strap tables
# ==============================================================================

import json
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import sparse
from scipy.sparse.csgraph import connected_components
from scipy.sparse.linalg import spsolve

from spokelay import kit

# strap table part of each port of classe_switch
PARTS = {"G": "switch", "GC": "cascode"}

MOS = re.compile(r"sg13_(lv|hv)_(nmos|pmos)", re.IGNORECASE)
MODEL_FILES = {"lv": "sg13g2_moslv_parm.lib", "hv": "sg13g2_moshv_parm.lib"}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkgt])?", re.IGNORECASE)
SCALE = {None: 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
         "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


class GateError(RuntimeError):
    pass


@dataclass
class Resistor:
    name: str
    first: str
    second: str
    ohm: float


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    width: float               # m, whole instance
    length: float              # m
    fingers: int               # ng
    multiplier: int            # m
    rfmode: int


@dataclass
class Netlist:
    path: Path
    ports: list
    resistors: list
    devices: list


@dataclass
class Load:
    """Resistors of one net and the current each node takes in, summing to zero."""
    net: str
    resistors: list
    current: dict              # node -> A, into the net
    reference: str             # node held at 0 V


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def spice_number(text, where):
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise GateError(f"{where}: cannot read the number '{text}'")
    suffix = match.group(2).lower() if match.group(2) else None
    return float(match.group(1)) * SCALE[suffix]


def logical_lines(path):
    """Lines with their '+' continuations joined, each with its first line number."""
    joined = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if line.startswith("+") and joined:
            joined[-1][1] += " " + line[1:]
        else:
            joined.append([number, line])
    return joined


def read_resistor(fields, where):
    # Magic writes name, two nodes and a plain value, and nothing else is accepted
    # because a temperature or multiplier term would change the value read here.
    if len(fields) != 4:
        raise GateError(f"{where}: resistor line has {len(fields)} fields, expected 4")
    try:
        ohm = float(fields[3])
    except ValueError:
        raise GateError(f"{where}: cannot read resistance '{fields[3]}'") from None
    if not math.isfinite(ohm) or ohm <= 0:
        raise GateError(f"{where}: resistance {fields[3]} must be positive")
    return Resistor(fields[0], fields[1], fields[2], ohm)


def read_device(fields, where):
    """MOS instance line, None for any other subcircuit."""
    words = [f for f in fields[1:] if "=" not in f]
    if not words or not MOS.fullmatch(words[-1]):
        return None
    nodes, model = words[:-1], words[-1].lower()
    if len(nodes) != 4:
        raise GateError(f"{where}: {model} instance has {len(nodes)} nodes, expected 4")
    params = dict(f.lower().split("=", 1) for f in fields[1:] if "=" in f)
    for key in ("w", "l"):
        if key not in params:
            raise GateError(f"{where}: {model} instance has no {key}=")
    device = Device(fields[0], *nodes, model, spice_number(params["w"], where),
                    spice_number(params["l"], where),
                    round(spice_number(params.get("ng", "1"), where)),
                    round(spice_number(params.get("m", "1"), where)),
                    round(spice_number(params.get("rfmode", "0"), where)))
    if device.width <= 0 or device.length <= 0 or device.fingers < 1 or device.multiplier < 1:
        raise GateError(f"{where}: {model} instance has a size that is not positive")
    return device


def read_netlist(path):
    path = Path(path)
    if not path.is_file():
        raise GateError(f"{path}: extracted netlist is missing (run 'signoff extract' first)")
    ports = None
    resistors = []
    devices = []
    for number, line in logical_lines(path):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        where = f"{path}:{number}"
        head = fields[0].lower()
        if head == ".subckt":
            if ports is not None:
                raise GateError(f"{where}: a second .subckt; the netlist must be flat")
            ports = [f for f in fields[2:] if "=" not in f]
        elif head.startswith("r"):
            resistors.append(read_resistor(fields, where))
        elif head.startswith("x"):
            device = read_device(fields, where)
            if device is not None:
                devices.append(device)
    if ports is None:
        raise GateError(f"{path}: no .subckt line")
    return Netlist(path, ports, resistors, devices)


# ------------------------------------------------------------------------------
# Extracted wiring
# ------------------------------------------------------------------------------

def on_net(node, port):
    """Pieces of a net as sign-off (G__3) or Magic's extresist (G.n12, G.t4) names them."""
    return node == port or node.startswith((port + "__", port + "."))


def net_load(netlist, net, sources, sinks=None, port=None, kind="gate", sink_kind=None):
    """1 A spread equally over the source terminal nodes and taken out equally at
    the sink terminal nodes, or all at the port node. A node listed twice takes
    two shares.
    """
    if (sinks is None) == (port is None):
        raise GateError("a load needs either sink terminals or a port")
    if port is not None and port not in netlist.ports:
        raise GateError(f"{netlist.path}: {port} is not a port of the cell "
                        f"({' '.join(netlist.ports)})")
    if not sources:
        raise GateError(f"{netlist.path}: net {net} has no MOS {kind} terminal")
    if sinks is not None and not sinks:
        raise GateError(f"{netlist.path}: net {net} has no MOS {sink_kind} terminal")

    resistors = []
    for resistor in netlist.resistors:
        first, second = on_net(resistor.first, net), on_net(resistor.second, net)
        if first != second:
            raise GateError(f"{netlist.path}: {resistor.name} joins {resistor.first} to "
                            f"{resistor.second}, which is another net")
        if first:
            resistors.append(resistor)
    if not resistors:
        raise GateError(f"{netlist.path}: net {net} has no resistor; "
                        "the netlist was extracted without wiring resistance")

    # The port node is the node named exactly as the port, where Magic puts the label.
    ends = {r.first for r in resistors} | {r.second for r in resistors}
    if port is not None and port not in ends:
        raise GateError(f"{netlist.path}: no resistor reaches the port node {port}")
    outlets = [port] if port is not None else sinks
    current = {}
    for nodes, sign in ((sources, 1.0), (outlets, -1.0)):
        for node in nodes:
            current[node] = current.get(node, 0.0) + sign / len(nodes)

    # terminals on an island of the net
    reference = port if port is not None else sources[0]
    target = port if port is not None else f"the {kind} terminal {reference}"
    nodes = sorted(ends | set(current))
    index = {node: position for position, node in enumerate(nodes)}
    graph = sparse.coo_matrix((np.ones(len(resistors)),
                               ([index[r.first] for r in resistors],
                                [index[r.second] for r in resistors])),
                              shape=(len(nodes), len(nodes)))
    _, component = connected_components(graph, directed=False)
    home = component[index[reference]]
    for terminals, name in ((sources, kind), (sinks or [], sink_kind)):
        away = [node for node in terminals if component[index[node]] != home]
        if away:
            raise GateError(f"{netlist.path}: {len(away)} {name} terminals of {net} are not "
                            f"connected to {target}, for example {away[0]}")
    if not any(value for node, value in current.items() if node != reference):
        where = f"on the port node {port}" if port is not None else \
            f"on the same nodes as the {sink_kind} terminals"
        raise GateError(f"{netlist.path}: every {kind} terminal of {net} sits {where}")

    # Islands without a terminal are dropped, so the matrix is not singular.
    resistors = [r for r in resistors if component[index[r.first]] == home]
    return Load(net, resistors, current, reference)


def matrix_ohm(load):
    """P / I^2 for 1 A, from the conductance matrix with the reference node removed."""
    nodes = sorted({r.first for r in load.resistors} | {r.second for r in load.resistors}
                   | set(load.current))
    index = {node: position for position, node in enumerate(nodes)}
    first = np.array([index[r.first] for r in load.resistors])
    second = np.array([index[r.second] for r in load.resistors])
    conductance = np.array([1.0 / r.ohm for r in load.resistors])
    rows = np.concatenate([first, second, first, second])
    cols = np.concatenate([first, second, second, first])
    values = np.concatenate([conductance, conductance, -conductance, -conductance])
    matrix = sparse.csr_matrix((values, (rows, cols)), shape=(len(nodes), len(nodes)))

    keep = np.flatnonzero(np.arange(len(nodes)) != index[load.reference])
    current = np.zeros(len(nodes))
    for node, value in load.current.items():
        current[index[node]] = value
    current = current[keep]
    potential = np.atleast_1d(spsolve(matrix[keep][:, keep].tocsc(), current))
    ohm = float(current @ potential)
    if not math.isfinite(ohm) or ohm <= 0:
        raise GateError(f"the network of {load.net} gives {ohm} ohm")
    return ohm


def wiring_ohm(netlist, port):
    """R_eff = b^T G^-1 b at the port node, with an equal charge at every gate terminal.

    Returns the resistance and the gate terminal count.
    """
    gates = [device.gate for device in netlist.devices if on_net(device.gate, port)]
    return matrix_ohm(net_load(netlist, port, gates, port=port)), len(gates)


# ------------------------------------------------------------------------------
# Finger poly
# ------------------------------------------------------------------------------

def evaluate(expression, rfmode, where):
    """A product of numbers and rfmode, the only form the kit's cards use for rshg."""
    product = 1.0
    for factor in expression.split("*"):
        factor = factor.strip()
        if factor.lower() == "rfmode":
            product *= rfmode
            continue
        try:
            product *= float(factor)
        except ValueError:
            raise GateError(f"{where}: cannot evaluate rshg = '{expression}'") from None
    return product


def card_sheet_ohm(model, rfmode):
    """Gate sheet resistance (rshg) of the kit's PSP card, zero where the card has none."""
    flavour, kind = MOS.fullmatch(model).groups()
    path = kit.pdk_root() / "libs.tech/ngspice/models" / MODEL_FILES[flavour.lower()]
    if not path.is_file():
        raise GateError(f"{path}: model file is missing")
    card = f"sg13g2_{flavour}_{kind}_psp" + ("_rf" if rfmode else "")
    text = path.read_text()
    start = re.search(rf"^\.model\s+{card}\s", text, re.MULTILINE | re.IGNORECASE)
    if not start:
        raise GateError(f"{path}: no card {card}")
    end = re.search(r"^\.model\s", text[start.end():], re.MULTILINE | re.IGNORECASE)
    block = text[start.end():start.end() + end.start()] if end else text[start.end():]
    value = re.search(r"\brshg\s*=\s*('[^']*'|\S+)", block, re.IGNORECASE)
    if not value:
        return 0.0
    return evaluate(value.group(1).strip("'"), rfmode, f"{path}: {card}")


def poly_ohm(netlist, port):
    """Lumped finger poly of the gates on a net, counted once.

    A card with rshg already puts the finger poly in series with its gate, so its
    own sheet is used; otherwise the kit's salicided GatPoly sheet is.
    """
    gates = [device for device in netlist.devices if on_net(device.gate, port)]
    if not gates:
        raise GateError(f"{netlist.path}: net {port} has no MOS gate terminal")
    sheets = {}
    total = 0.0
    for gate in gates:
        key = (gate.model, gate.rfmode)
        if key not in sheets:
            sheets[key] = card_sheet_ohm(*key) or kit.SHEET_OHM["GatPoly"]
        # contacted at both ends: W / L / 12 per finger, fingers in parallel
        finger = sheets[key] * (gate.width / gate.fingers) / gate.length / 12
        total += finger / (gate.fingers * gate.multiplier)
    return total / len(gates) ** 2


# ------------------------------------------------------------------------------
# Hand calculation from the strap table
# ------------------------------------------------------------------------------

def read_straps(path):
    path = Path(path)
    if not path.is_file():
        raise GateError(f"{path}: strap table is missing")
    try:
        table = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise GateError(f"{path}: not valid JSON ({error})") from None
    if not isinstance(table, dict) or not isinstance(table.get("straps"), list):
        raise GateError(f"{path}: needs a 'straps' list")
    return table["straps"]


def strap_ohm(row):
    """End-to-end resistance of a strap along its axis, layers in parallel."""
    try:
        x0, y0, x1, y1 = (float(v) for v in row["box"])
        layers, axis = row["layers"], row["axis"]
    except (KeyError, TypeError, ValueError):
        raise GateError(f"strap {row.get('name')!r} needs layers, axis and a box of four numbers") from None
    length, width = (x1 - x0, y1 - y0) if axis == "x" else (y1 - y0, x1 - x0)
    if axis not in ("x", "y") or length <= 0 or width <= 0 or not layers:
        raise GateError(f"strap {row['name']!r}: box {row['box']} along {axis} is not a strap")
    for layer in layers:
        if layer not in kit.SHEET_OHM:
            raise GateError(f"strap {row['name']!r}: no sheet resistance for {layer}")
    return 1.0 / sum(width / (kit.SHEET_OHM[layer] * length) for layer in layers)


def touches(first, second):
    a, b = first["box"], second["box"]
    margin = 1e-3
    return a[0] <= b[2] + margin and b[0] <= a[2] + margin \
        and a[1] <= b[3] + margin and b[1] <= a[3] + margin


def hand_wiring_ohm(rows, part):
    """Bars fed from one end through their riser, all in parallel, then the bus."""
    pieces = {"bar": [], "riser": [], "bus": []}
    for row in rows:
        words = str(row.get("name", "")).split()
        if len(words) >= 3 and words[0] == part and words[1] == "gate" and words[2] in pieces:
            pieces[words[2]].append(row)
    for kind in ("bar", "bus"):
        if not pieces[kind]:
            raise GateError(f"no '{part} gate {kind}' rows in the strap table")

    # each riser feeds exactly one bar
    conductance = 0.0
    for bar in pieces["bar"]:
        risers = [riser for riser in pieces["riser"] if touches(riser, bar)]
        if len(risers) != 1:
            raise GateError(f"{bar['name']!r} touches {len(risers)} risers, expected 1")
        # a line loaded evenly along its length and fed at one end
        conductance += 1.0 / (strap_ohm(risers[0]) + strap_ohm(bar) / 3)
    fed = sum(1 for riser in pieces["riser"] if any(touches(riser, bar) for bar in pieces["bar"]))
    if fed != len(pieces["riser"]):
        raise GateError(f"{len(pieces['riser']) - fed} '{part} gate riser' rows touch no bar")

    # The pin sits at the bus centre and the risers tap it evenly, so each half
    # is a line loaded along its length (R / 2 / 3) and the halves are in parallel.
    return 1.0 / conductance + sum(strap_ohm(bus) / 12 for bus in pieces["bus"])


# ------------------------------------------------------------------------------
# Figures of a net
# ------------------------------------------------------------------------------

def net_figures(netlist, port, rows=None, part=None):
    wiring, count = wiring_ohm(netlist, port)
    poly = poly_ohm(netlist, port)
    result = {"gate_terminals": count, "gate_wiring_ohm": wiring, "gate_poly_ohm": poly,
              "gate_total_ohm": wiring + poly}
    if rows is not None:
        part = part or PARTS.get(port)
        if part is None:
            raise GateError(f"no strap table part is known for port {port}; give --part")
        result["gate_hand_wiring_ohm"] = hand_wiring_ohm(rows, part)
    return result


def figures(netlist_path, port, straps=None, part=None):
    netlist = read_netlist(netlist_path)
    return net_figures(netlist, port, None if straps is None else read_straps(straps), part)
