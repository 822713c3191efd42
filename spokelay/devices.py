# ==============================================================================
# devices.py   MOS device cells from the kit's generators
# ==============================================================================

import json
import shutil
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from spokelay import kit

# kit device name -> (Magic generator, KLayout PCell, tech JSON prefix)
DEVICES = {
    "sg13_lv_nmos": ("sg13g2::sg13_lv_nmos", "nmos", "nmos"),
    "sg13_hv_nmos": ("sg13g2::sg13_hv_nmos", "nmosHV", "nmosHV"),
}


class DeviceError(ValueError):
    pass


@dataclass(frozen=True)
class MosSize:
    device: str
    finger_width: float   # um
    length: float         # um
    fingers: int

    @property
    def width(self):
        return self.finger_width * self.fingers

    @property
    def name(self):
        tag = {"sg13_lv_nmos": "lvn", "sg13_hv_nmos": "hvn"}[self.device]
        w = f"{self.finger_width:g}".replace(".", "p")
        l = f"{self.length:g}".replace(".", "p")
        return f"{tag}_w{w}_l{l}_nf{self.fingers}"


# ------------------------------------------------------------------------------
# Kit limits
# ------------------------------------------------------------------------------

def _tech_json():
    path = kit.pdk_root() / "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json"
    if not path.is_file():
        raise kit.KitError(f"{path} is missing")
    return json.loads(path.read_text())


def _microns(text):
    text = str(text).strip()
    if not text.endswith("u"):
        raise kit.KitError(f"unexpected size '{text}' in the kit's tech file")
    return float(text[:-1])


def device_limits(device):
    if device not in DEVICES:
        raise DeviceError(f"unknown device '{device}'; known: {', '.join(DEVICES)}")
    prefix = DEVICES[device][2]
    params = _tech_json()["techParams"]
    return {
        "min_width": _microns(params[f"{prefix}_minW"]),
        "min_length": _microns(params[f"{prefix}_minL"]),
        "max_finger_width": _microns(params[f"{prefix}_maxW"]),
    }


def check_size(size):
    limits = device_limits(size.device)
    if size.finger_width < limits["min_width"] - 1e-9:
        raise DeviceError(
            f"{size.device}: finger width {size.finger_width} um is under the kit's "
            f"minimum of {limits['min_width']} um")
    if size.finger_width > limits["max_finger_width"] + 1e-9:
        raise DeviceError(
            f"{size.device}: finger width {size.finger_width} um is over the kit's "
            f"maximum of {limits['max_finger_width']} um")
    if size.length < limits["min_length"] - 1e-9:
        raise DeviceError(
            f"{size.device}: length {size.length} um is under the device's "
            f"minimum of {limits['min_length']} um")
    if size.fingers < 1 or int(size.fingers) != size.fingers:
        raise DeviceError(f"{size.device}: finger count {size.fingers} must be a whole number of at least 1")
    for value, what in ((size.finger_width, "finger width"), (size.length, "length")):
        if abs(value / kit.GRID - round(value / kit.GRID)) > 1e-6:
            raise DeviceError(f"{size.device}: {what} {value} um is off the {kit.GRID} um grid")
    return size


# ------------------------------------------------------------------------------
# Magic generator
# ------------------------------------------------------------------------------

MAGIC_SCRIPT = """\
load {top}
box 0 0 0 0
magic::gencell {generator} dev1 w {w} l {l} nf {nf} m 1 guard 0 full_metal 1 \\
    topc 1 botc 1 conn_gates 1 viasrc 0 viadrn 0 viagate 100 doports 0
select top cell
expand
gds write {gds}
quit -noprompt
"""


def magic_gds(size, workdir):
    """Runs Magic in batch and returns the GDS file of one device."""
    magic = shutil.which("magic")
    if magic is None:
        raise kit.KitError("magic is not on PATH")
    rcfile = kit.pdk_root() / "libs.tech/magic/ihp-sg13g2.magicrc"
    if not rcfile.is_file():
        raise kit.KitError(f"{rcfile} is missing")

    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    gds = workdir / f"{size.name}.gds"
    script = workdir / f"{size.name}.tcl"
    script.write_text(MAGIC_SCRIPT.format(
        top=size.name + "_top", generator=DEVICES[size.device][0],
        w=size.finger_width, l=size.length, nf=size.fingers, gds=gds.name))
    if gds.exists():
        gds.unlink()

    result = subprocess.run(
        [magic, "-dnull", "-noconsole", "-rcfile", str(rcfile), script.name],
        cwd=workdir, env=kit.tool_env(workdir.resolve()), capture_output=True, text=True,
        timeout=300)
    (workdir / f"{size.name}.magic.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not gds.is_file():
        raise kit.KitError(f"Magic failed on {size.name}; see {workdir / (size.name + '.magic.log')}")
    for line in (result.stdout + result.stderr).splitlines():
        if "must be" in line or "Error" in line:
            raise kit.KitError(f"Magic refused {size.name}: {line.strip()}")
    return gds


# ------------------------------------------------------------------------------
# KLayout PCell fallback
# ------------------------------------------------------------------------------

PCELL_SCRIPT = """\
import pya
layout = pya.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("{top}")
cell = layout.create_cell("{pcell}", "SG13_dev", {{
    "w": "{w}u", "l": "{l}u", "ng": "{nf}"}})
if cell is None:
    raise SystemExit("SG13_dev has no PCell {pcell}")
top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans()))
layout.write("{gds}")
"""


def pcell_gds(size, workdir):
    """Draws one device with the kit's SG13_dev PCells in klayout -zz."""
    klayout = shutil.which("klayout")
    if klayout is None:
        raise kit.KitError("klayout is not on PATH")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    gds = workdir / f"{size.name}.gds"
    script = workdir / f"{size.name}.pcell.py"
    script.write_text(PCELL_SCRIPT.format(
        top=size.name + "_top", pcell=DEVICES[size.device][1],
        w=round(size.width, 6), l=size.length, nf=size.fingers, gds=gds.resolve()))
    if gds.exists():
        gds.unlink()

    env = kit.tool_env(tempfile.gettempdir(),
                       KLAYOUT_PATH=str(kit.pdk_root() / "libs.tech/klayout"))
    result = subprocess.run([klayout, "-zz", "-r", str(script)], cwd=workdir, env=env,
                            capture_output=True, text=True, timeout=300)
    (workdir / f"{size.name}.pcell.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not gds.is_file():
        raise kit.KitError(f"klayout PCell run failed on {size.name}; see {workdir}")
    return gds


# ------------------------------------------------------------------------------
# Cell in a klayout.db layout
# ------------------------------------------------------------------------------

def device_cell(layout, size, workdir, generator="magic"):
    """Reads one device into layout, flattened, labels removed, and returns it."""
    check_size(size)
    existing = layout.cell(size.name)
    if existing is not None:
        return existing

    if generator == "magic":
        gds = magic_gds(size, workdir)
    elif generator == "pcell":
        gds = pcell_gds(size, workdir)
    else:
        raise DeviceError(f"unknown generator '{generator}'")

    source = db.Layout()
    source.read(str(gds))
    top = source.cell(size.name + "_top")
    if top is None:
        raise kit.KitError(f"{gds} has no cell {size.name}_top")
    top.flatten(-1, True)
    for index in source.layer_indexes():
        info = source.get_info(index)
        if info.datatype == 25 or info.datatype == 2:
            top.shapes(index).clear()
        else:
            texts = [s for s in top.shapes(index).each() if s.is_text()]
            for shape in texts:
                top.shapes(index).erase(shape)

    cell = layout.create_cell(size.name)
    cell.copy_tree(top)
    return cell


def spice_line(name, size, drain, gate, source, body):
    """Kit instance line for one device, finger count as ng."""
    return (f"X{name} {drain} {gate} {source} {body} {size.device} "
            f"w={size.width:g}u l={size.length:g}u ng={size.fingers}")
