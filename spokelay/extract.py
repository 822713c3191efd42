# ==============================================================================
# extract.py   Extraction of cells with spirals or isolated wells
# ==============================================================================

import argparse
import re
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from spokelay import files, greenhouse, inductor, kit

SHUNT_OUT = 0.9     # lowest cap_cpara of the kit's corners

MAGIC_HEAD = """\
crashbackups stop
drc off
gds read {gds}
load {cell}
select top cell
expand
extract do local
"""

MAGIC_C = """\
extract no resistance
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract all
ext2spice -o {netlist}
quit -noprompt
"""

# resistance network of every net longer than the tolerance allows
MAGIC_RC = """\
extract all
ext2sim labels on
ext2sim
extresist tolerance 10
extresist all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice extresist on
ext2spice -o {netlist}
quit -noprompt
"""


class ExtractError(RuntimeError):
    pass


@dataclass
class Spiral:
    name: str
    measured: object
    nets: dict          # LA/LB -> net name outside the marker
    l_dc: float = 0.0   # H, Greenhouse sum of the drawn path


# ------------------------------------------------------------------------------
# Spirals and their terminal nets
# ------------------------------------------------------------------------------

def _layer(layout, name):
    return layout.layer(*kit.LAYERS[name])


def _texts(cell, layer):
    return [(shape.text.string, shape.text.x, shape.text.y)
            for shape in cell.shapes(layer).each() if shape.is_text()]


def find_spirals(layout, top):
    """Each IND marker of a flat cell, measured, with the nets at its pins."""
    markers = list(db.Region(top.shapes(_layer(layout, "IND"))).merged().each())
    if not markers:
        return [], []
    pins = db.Region(top.shapes(_layer(layout, "IND.pin")))
    pin_names = _texts(top, _layer(layout, "IND.text"))
    metal = db.Region(top.shapes(_layer(layout, "TopMetal2"))).merged()
    labels = _texts(top, _layer(layout, "TopMetal2.text"))

    spirals = []
    for index, marker in enumerate(sorted(markers, key=lambda p: (p.bbox().left, p.bbox().bottom))):
        name = f"L{index + 1}"
        measured = inductor.measure_marker(layout, top, marker)
        if measured.shape != "octagon":
            raise ExtractError(f"spiral {name} is a {measured.shape}; inductor2 models the octagon")
        outside = metal - db.Region(marker)
        nets = {}
        for pin in pins.interacting(db.Region(marker)).each():
            names = [text for text, x, y in pin_names if pin.bbox().contains(db.Point(x, y))]
            if len(names) != 1 or names[0] not in ("LA", "LB"):
                raise ExtractError(f"spiral {name}: pin at {pin.bbox()} has labels {names}")
            stub = outside.interacting(db.Region(pin))
            if stub.count() != 1:
                raise ExtractError(f"spiral {name}: {names[0]} meets {stub.count()} wires outside IND")
            found = [text for text, x, y in labels if stub.interacting(
                db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))).count()]
            if len(set(found)) > 1:
                raise ExtractError(f"spiral {name}: {names[0]} wire has labels {sorted(set(found))}")
            nets[names[0]] = found[0] if found else f"{name}_{names[0]}"
            if not found:
                point = next(stub.each()).bbox().center()
                top.shapes(_layer(layout, "TopMetal2.text")).insert(
                    db.Text(nets[names[0]], db.Trans(point)))
        if sorted(nets) != ["LA", "LB"]:
            raise ExtractError(f"spiral {name}: pins {sorted(nets)}, needs LA and LB")
        spirals.append(Spiral(name, measured, nets, drawn_inductance(layout, top, marker, name)))
    return spirals, markers


SPIRAL_LAYERS = ("IND", "IND.pin", "IND.text", "TopMetal2", "TopMetal1", "TopVia2")


def drawn_inductance(layout, top, marker, name):
    """Greenhouse sum of the path inside one IND marker, in H."""
    alone = db.Layout()
    alone.dbu = layout.dbu
    cell = alone.create_cell("spiral")
    pins = db.Region(top.shapes(_layer(layout, "IND.pin"))).interacting(db.Region(marker))
    scope = (db.Region(marker.bbox()) + pins).merged().sized(1)
    for layer in SPIRAL_LAYERS:
        source = _layer(layout, layer)
        target = _layer(alone, layer)
        for shape in top.shapes(source).each():
            if shape.is_text():
                if scope.interacting(db.Region(db.Box(shape.text.x - 1, shape.text.y - 1,
                                                      shape.text.x + 1, shape.text.y + 1))).count():
                    cell.shapes(target).insert(shape.text)
        cell.shapes(target).insert(db.Region(top.shapes(source)) & scope)
    with tempfile.TemporaryDirectory() as workdir:
        path = Path(workdir) / "spiral.gds"
        alone.write(str(path))
        try:
            return greenhouse.inductance(greenhouse.segments(path, "spiral"))
        except greenhouse.GreenhouseError as error:
            raise ExtractError(f"spiral {name}: {error}") from None


# ------------------------------------------------------------------------------
# Magic on the wiring
# ------------------------------------------------------------------------------

def wiring(gds, cell, workdir, resistance=False):
    """Magic's flat netlist of a layout; returns its element lines."""
    magic = shutil.which("magic")
    if magic is None:
        raise ExtractError("magic is not on PATH")
    rcfile = kit.pdk_root() / "libs.tech/magic/ihp-sg13g2.magicrc"
    if not rcfile.is_file():
        raise ExtractError(f"{rcfile} is missing")
    script = workdir / "extract.tcl"
    netlist = workdir / "wiring.spice"
    body = MAGIC_RC if resistance else MAGIC_C
    script.write_text(MAGIC_HEAD.format(gds=Path(gds).resolve(), cell=cell)
                      + body.format(netlist=netlist.name))
    if netlist.exists():
        netlist.unlink()
    result = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(rcfile), script.name],
                            cwd=workdir, env=kit.tool_env(Path(workdir).resolve()),
                            capture_output=True, text=True, timeout=600)
    (workdir / "extract.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not netlist.is_file():
        raise ExtractError(f"Magic extraction failed; see {workdir / 'extract.log'}")

    lines, inside = [], False
    for line in netlist.read_text().splitlines():
        if re.match(rf"^\.subckt\s+{re.escape(cell)}\b", line, re.IGNORECASE):
            inside = True
            continue
        if re.match(r"^\.ends\b", line, re.IGNORECASE):
            inside = False
            continue
        if inside and line.strip() and not line.startswith("*"):
            lines.append(line.split(" $")[0].rstrip())
    return lines


# ------------------------------------------------------------------------------
# Isolated wells
# ------------------------------------------------------------------------------

WELL_KEYS = ("name", "body", "tie", "substrate", "box", "l", "w")


def read_wells(path):
    """Isolated wells of a ring table; an empty list where it names none."""
    table = files.load_json(path, ExtractError, "ring table")
    if not isinstance(table, dict) or not isinstance(table.get("wells", []), list):
        raise ExtractError(f"{path}: 'wells' must be a list")
    wells = table.get("wells", [])
    for index, well in enumerate(wells):
        missing = [key for key in WELL_KEYS if key not in well]
        if missing:
            raise ExtractError(f"{path}: well {index} has no {', '.join(missing)}")
        box = well["box"]
        if not isinstance(box, list) or len(box) != 4 \
                or not all(isinstance(v, (int, float)) for v in box) \
                or box[2] <= box[0] or box[3] <= box[1]:
            raise ExtractError(f"{path}: well {index} box {box!r} is not x0, y0, x1, y1")
        for key, side in (("l", box[2] - box[0]), ("w", box[3] - box[1])):
            if not isinstance(well[key], (int, float)) or abs(well[key] - side) > 1e-3:
                raise ExtractError(f"{path}: well {index} {key} = {well[key]!r} is not its "
                                   f"box side {side:g}")
    return wells


def find_wells(layout, top, wells):
    """Each well of the table drawn as the kit's isolbox: its nBuLay, the
    recognition patch and the isolbox text."""
    nbulay = db.Region(top.shapes(_layer(layout, "nBuLay"))).merged()
    recog = db.Region(top.shapes(_layer(layout, "Recog.diode"))).merged()
    texts = [(string, x, y) for string, x, y in _texts(top, _layer(layout, "TEXT"))
             if string.lower() == "isolbox"]
    dbu = layout.dbu
    for well in wells:
        drawn = db.Box(*(round(value / dbu) for value in well["box"]))
        plates = [plate for plate in nbulay.each() if plate.bbox() == drawn]
        if len(plates) != 1:
            raise ExtractError(f"well {well['name']}: no nBuLay drawn as {well['box']}")
        plate = db.Region(plates[0])
        if (recog & plate).is_empty():
            raise ExtractError(f"well {well['name']}: no Recog.diode over its nBuLay")
        if not any(plate.interacting(db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))).count()
                   for _, x, y in texts):
            raise ExtractError(f"well {well['name']}: no isolbox text over its nBuLay")
    return wells


def well_line(index, well, magic_lines, substrate_alias):
    """The kit's isolbox between the well's nets, each of which Magic names."""
    nodes = set()
    for line in magic_lines:
        nodes.update(line.split()[1:])
    nets = []
    for key in ("body", "tie", "substrate"):
        net = well[key]
        if net not in nodes and not (key == "substrate" and net == substrate_alias):
            raise ExtractError(f"well {well['name']}: Magic names no net {net} for its {key}")
        nets.append(net)
    return (f"XD{index + 1} {' '.join(nets)} isolbox l={well['l']:g}u w={well['w']:g}u")


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def _value(number):
    return f"{number:.6g}"


def spiral_lines(spiral, substrate):
    """Model instance and the share of its shunt branch carried as wiring."""
    m = spiral.measured
    net_a, net_b = spiral.nets["LA"], spiral.nets["LB"]
    lines = [f"X{spiral.name} {net_a} {net_b} {substrate} inductor2 w={m.width:g}u s={m.space:g}u "
             f"d={m.inner:g}u nr_r={m.turns} shunt_out={SHUNT_OUT:g} ldc={spiral.l_dc:.6g}"]
    branch = inductor.network(m.width, m.space, m.inner, m.turns, m.shape, cap_cpara=1.0)
    for port, net in (("a", net_a), ("b", net_b)):
        node = f"{spiral.name}_x{port}"
        lines += [f"Cox{port}_{spiral.name} {net} {node} {_value(SHUNT_OUT * branch.c_oxide / 2)}",
                  f"Rsi{port}_{spiral.name} {node} {substrate} {_value(branch.r_substrate / SHUNT_OUT)}",
                  f"Csi{port}_{spiral.name} {node} {substrate} {_value(SHUNT_OUT * branch.c_substrate)}"]
    return lines


def extract(gds, cell, ports, out, workdir, substrate="GND", rings=None, resistance=False):
    layout, top = inductor.read(gds, cell)
    work = layout.dup()
    flat = work.cell(cell)
    flat.flatten(True)
    spirals, markers = find_spirals(work, flat)
    wells = find_wells(work, flat, read_wells(rings)) if rings else []
    if not spirals and not wells:
        raise ExtractError(f"cell '{cell}' has neither a spiral nor an isolated well")

    # spiral metal out, so Magic sees the wiring alone
    inside = db.Region()
    for marker in markers:
        inside.insert(marker)
    for name in ("TopMetal2", "TopMetal1", "TopVia2"):
        if not markers:
            break
        index = _layer(work, name)
        kept = db.Region(flat.shapes(index)) - inside
        flat.shapes(index).clear()
        flat.shapes(index).insert(kept)

    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    copy = workdir / f"{cell}.wiring.gds"
    work.write(str(copy), db.SaveLayoutOptions())
    magic_lines = wiring(copy, cell, workdir, resistance)

    body = []
    for line in magic_lines:
        fields = line.split()
        fields = [substrate if field in ("sub", "VSUBS", "SUB") else field for field in fields]
        body.append(" ".join(fields))
    for spiral in spirals:
        body += spiral_lines(spiral, substrate)
    for index, well in enumerate(wells):
        body.append(well_line(index, well, body, substrate))

    made = [what for what, found in (("the model of each spiral", spirals),
                                     ("the kit's isolbox of each isolated well", wells)) if found]
    removed = " with the spiral metal removed" if spirals else ""
    text = [f"* {cell}, extracted by spokelay/extract.py",
            f"* Magic on the layout{removed}{', with wire resistance' if resistance else ''}, "
            f"and {' and '.join(made)}",
            f".subckt {cell} {' '.join(ports)}"] + body + [f".ends {cell}", ""]
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text("\n".join(text))
    return spirals, wells


def main(argv=None):
    parser = argparse.ArgumentParser(description="extraction of cells with spirals or wells")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("out")
    parser.add_argument("--ports", required=True, help="port order, space separated")
    parser.add_argument("--workdir", default=None)
    parser.add_argument("--substrate", default="GND")
    parser.add_argument("--rings", default=None, help="ring table that lists the isolated wells")
    parser.add_argument("--resistance", action="store_true", help="Magic's wire resistance too")
    args = parser.parse_args(argv)
    workdir = Path(args.workdir or Path(args.out).parent / f"{args.cell}.extract")
    try:
        spirals, wells = extract(args.gds, args.cell, args.ports.split(), args.out, workdir,
                                 args.substrate, args.rings, args.resistance)
    except (ExtractError, inductor.InductorError, kit.KitError) as error:
        print(f"extract: {error}", file=sys.stderr)
        return 1
    for spiral in spirals:
        m = spiral.measured
        print(f"extract: {spiral.name} w {m.width:g} s {m.space:g} d {m.inner:g} nr_r {m.turns} "
              f"ldc {spiral.l_dc * 1e9:.4f} nH between {spiral.nets['LA']} and {spiral.nets['LB']}")
    for well in wells:
        print(f"extract: isolbox {well['name']} l {well['l']:g} w {well['w']:g} on "
              f"{well['body']}, {well['tie']} and {well['substrate']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
