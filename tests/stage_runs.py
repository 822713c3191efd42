# ==============================================================================
# stage_runs.py   The stage bench runs that the tests share
# ==============================================================================

import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

from spokelay import kit

ENABLE = "benches/enable/enable_bench.py"
DRIVE = "benches/drive/drive_bench.py"
LV_GATE = "benches/enable/lv_gate_bench.py"
SCHEMATIC = "design/classe_pa/gate_generators.sch"

# CI cases of each bench; each figure is simulated once per session
ENABLE_CASES = "tt:mim_low,ss_hot:mim_high,ff_cold:mim_low,ff_cold:mim_high"
FAULT_AT = "ss_hot,mim_high"
FAULT_WINDOW_NS = 1500.0      # long enough to settle under the fault
OFF_CORNERS = "tt,ss_hot,ff_cold,fast_hot_low"
BURST_AT = ("ff_cold", "mim_low")
DRIVE_CORNERS = "tt,ss_hot,ff_cold"
DRIVE_OFF_CORNERS = "ff_cold,fast_hot_low"

# test modules and the runs that they read
MODULES = {
    "test_enable_bench.py": ("enable",),
    "test_off_bench.py": ("off", "leak", "burst", "early"),
    "test_drive_bench.py": ("drive", "drive_off"),
    "test_lv_gate_bench.py": ("lv_gate", "lv_gate_fault"),
}


# ------------------------------------------------------------------------------
# Netlists of the generators and their planted faults
# ------------------------------------------------------------------------------

def netlist(schematic, out_dir):
    """xschem netlist of a copy of the generators' schematic."""
    home = out_dir / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    rcfile = kit.pdk_root() / "libs.tech/xschem/xschemrc"
    subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rcfile), "--tcl",
                    "set top_is_subckt 1; set undo_type memory", "-o", str(out_dir), "-N",
                    "gate_generators.spice", str(schematic)],
                   env=dict(os.environ, HOME=str(home)), check=True, capture_output=True)
    path = out_dir / "gate_generators.spice"
    assert path.is_file()
    return path


def patched(root, work, name, patch):
    """Netlist of a copy of the generators' schematic with a planted patch."""
    copy = work / name
    (copy / "design/classe_pa").mkdir(parents=True)
    shutil.copy(root / SCHEMATIC, copy / "design/classe_pa")
    subprocess.run(["patch", "-p1", "-i", str(root / "tests/faults" / patch)], cwd=copy,
                   check=True, capture_output=True)
    return netlist(copy / "design/classe_pa/gate_generators.sch", copy)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

class Runs:
    """Bench processes started together, each read once it has ended."""

    def __init__(self, root, work):
        self.root = Path(root)
        self.work = Path(work)
        self.processes = {}
        self.done = {}
        self.netlists = {}

    def start(self, name, script, *arguments):
        out = self.work / f"{name}.json"
        command = [sys.executable, str(self.root / script), str(out), *map(str, arguments),
                   "--workdir", str(self.work / name)]
        process = subprocess.Popen(command, cwd=self.root, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
        self.processes[name] = (out, process)

    def result(self, name):
        """Rows, exit code and log of one run."""
        if name not in self.done:
            if name not in self.processes:
                raise KeyError(f"no run named {name} was started")
            out, process = self.processes[name]
            log, _ = process.communicate()
            rows = json.loads(out.read_text()) if out.is_file() else None
            self.done[name] = (rows, process.returncode, log)
        return self.done[name]

    def stop(self):
        for _, process in self.processes.values():
            if process.poll() is None:
                process.kill()
                process.communicate()


def start(root, work, names):
    """Every run in names, started at once."""
    runs = Runs(root, work)
    netlists = root / "build/netlist"
    wanted = set(names)
    if not wanted:
        return runs
    generators = runs.netlists["clean"] = netlist(root / SCHEMATIC, work / "clean")

    if "enable" in wanted:
        faulted = patched(root, work, "tenfold", "enable_cap_tenfold.patch")
        runs.netlists["tenfold"] = faulted
        runs.start("enable", ENABLE, "--corners", ENABLE_CASES, "--precharged",
                   "--generators", generators, "--faulted", faulted,
                   "--faulted-at", FAULT_AT, "--faulted-window-ns", FAULT_WINDOW_NS)
    if "off" in wanted:
        runs.start("off", ENABLE, "--mode", "off", "--corners", OFF_CORNERS, "--mims",
                   "absent,forced", "--generators", generators)
    if "leak" in wanted:
        leaking = patched(root, work, "leaking", "off_leakage.patch")
        runs.netlists["leaking"] = leaking
        runs.start("leak", ENABLE, "--mode", "off", "--corners", "ss_hot", "--mims", "absent",
                   "--generators", leaking)
    if "burst" in wanted:
        runs.start("burst", ENABLE, "--mode", "burst", "--corners", BURST_AT[0], "--mims",
                   BURST_AT[1], "--precharged", "--generators", generators)
    if "early" in wanted:
        early = patched(root, work, "early", "lv_release_early.patch")
        runs.netlists["early"] = early
        runs.start("early", ENABLE, "--mode", "burst", "--corners", BURST_AT[0], "--mims",
                   BURST_AT[1], "--precharged", "--generators", early)
    if "drive" in wanted:
        runs.start("drive", DRIVE, "--reflection", "--precharged", "--corners", DRIVE_CORNERS,
                   "--mims", "mim_low", "--netlists", netlists)
    if "drive_off" in wanted:
        runs.start("drive_off", DRIVE, "--off", "--corners", DRIVE_OFF_CORNERS, "--mims",
                   "mim_low", "--netlists", netlists)
    if "lv_gate" in wanted:
        runs.start("lv_gate", LV_GATE, "--generators", generators)
    if "lv_gate_fault" in wanted:
        divider = patched(root, work, "divider", "lv_divider_long.patch")
        runs.netlists["divider"] = divider
        runs.start("lv_gate_fault", LV_GATE, "--generators", divider, "--corners", "tt",
                   "--supplies", "1.2")
    return runs
