# ==============================================================================
# schematic.py   xschem schematics of part tables on a grid
# ==============================================================================

from spokelay import inductor, mim

COLUMNS = 8
PITCH = (260, 220)

# pin offsets of each kit symbol
PINS = {
    "nmos": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "pmos": {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)},
    "rppd": {"P": (0, -30), "M": (0, 30)},
    "cap": {"c0": (0, -30), "c1": (0, 30)},
    "pnp": {"C": (20, 30), "B": (-20, 0), "E": (20, -30)},
    "schottky": {"PLUS": (0, 30), "MINUS": (0, -30), "TIE": (10, 10)},
    "inductor": {"LA": (0, -30), "LB": (0, 30), "SUB": (30, 30)},
    "isolbox": {"WELL": (0, -60), "NWELL": (0, 0), "SUB": (0, 60)},
}
KIND = {"sg13_lv_nmos": "nmos", "sg13_hv_nmos": "nmos", "sg13_lv_pmos": "pmos",
        "sg13_hv_pmos": "pmos", "rppd": "rppd", "cap_cmim": "cap",
        "schottky_nbl1": "schottky", "pnpMPA": "pnp", "inductor2": "inductor",
        "isolbox": "isolbox"}
SYMBOL = {"inductor2": "inductor"}


class GeneratorError(ValueError):
    pass


def mos(w, l=0.13, ng=1):
    return {"w": w, "l": l, "ng": ng}


def nmos(model, d, g, s, size):
    return (model, {"D": d, "G": g, "S": s, "B": "VSS"}, size)


def pmos(model, d, g, s, b, size):
    return (model, {"S": s, "G": g, "D": d, "B": b}, size)


def schottky(plus, minus, nx):
    return ("schottky_nbl1", {"PLUS": plus, "MINUS": minus, "TIE": "VSS"}, {"nx": nx})


def resistor(p, m, ohm, w=0.5):
    return ("rppd", {"P": p, "M": m}, {"ohm": ohm, "w": w})


def capacitor(c0, c1, **size):
    return ("cap_cmim", {"c0": c0, "c1": c1}, size)


def rppd_length(ohm, width):
    """Length in um of an rppd of width um (kit expression with b=0, typical
    sheet resistance)."""
    sheet = inductor.RPPD_RANGE[1]
    return (ohm - 70e-6 / (width * 1e-6)) * (width * 1e-6 + 6e-9) / sheet * 1e6


def body(name, model, size):
    kind = KIND[model]
    lines = [f"name={name}"]
    if kind in ("nmos", "pmos"):
        lines += [f"l={size['l']}u", f"w={size['w']}u", f"ng={size['ng']}", "m=1",
                  f"model={model}", "spiceprefix=X"]
    elif kind == "rppd":
        length = round(rppd_length(size["ohm"], size["w"]), 3)
        lines += [f"w={size['w']}e-6", f"l={length}e-6", "model=rppd", "body=VSS",
                  "spiceprefix=X", "b=0", "m=1"]
    elif kind == "cap":
        side = size.get("side") or mim.grid_side(size["ff"])
        lines += ["model=cap_cmim", f"w={side}e-6", f"l={side}e-6", "m=1", "spiceprefix=X"]
    elif kind == "schottky":
        lines += ["model=schottky_nbl1", f"Nx={size['nx']}", "Ny=1", "spiceprefix=X"]
    elif kind == "inductor":
        # the project's own subcircuit, so the kit symbol's m=1 is left out
        lines += [f"w={size['w']}u", f"s={size['s']}u", f"d={size['d']}u", f"nr_r={size['turns']}",
                  "device=inductor2", "spiceprefix=X",
                  'format="@spiceprefix@name @pinlist @device w=@w s=@s d=@d nr_r=@nr_r"']
    elif kind == "isolbox":
        lines += ["model=isolbox", f"l={size['side']}u", f"w={size['side']}u", "spiceprefix=X"]
    else:
        lines += ["model=pnpMPA", "spiceprefix=X", f"w={size['w']}e-6", f"l={size['l']}e-6",
                  "m=1"]
    return lines


def schematic(table, title, ports):
    """The xschem text of the part table."""
    out = ["v {xschem version=3.4.6 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
           f"T {{{title}}} -120 -330 0 0 0.3 0.3 {{}}"]
    names = [row[0] for row in table]
    if len(set(names)) != len(names):
        raise GeneratorError("a part name appears twice")
    label = 0
    for index, (name, model, pins, size) in enumerate(table):
        kind = KIND[model]
        if set(pins) != set(PINS[kind]):
            raise GeneratorError(f"{name}: pins {sorted(pins)} for a {kind}")
        x, y = (index % COLUMNS) * PITCH[0], (index // COLUMNS) * PITCH[1]
        out.append(f"C {{sg13g2_pr/{SYMBOL.get(model, model)}.sym}} {x} {y} 0 0 {{" + "\n".join(
            body(name, model, size)) + "\n}")
        for pin, net in pins.items():
            dx, dy = PINS[kind][pin]
            label += 1
            flip = 1 if dx > 0 else 0
            out.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 {flip} "
                       f"{{name=l{label} sig_type=std_logic lab={net}}}")
    for index, (net, direction) in enumerate(ports):
        symbol = {"in": "ipin.sym", "out": "opin.sym", "io": "iopin.sym"}[direction]
        out.append(f"C {{{symbol}}} -200 {index * 40} 0 0 {{name=p{index + 1} lab={net}}}")
    return "\n".join(out) + "\n"
