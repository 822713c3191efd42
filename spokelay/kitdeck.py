# ==============================================================================
# kitdeck.py   Netlist extraction by the kit's KLayout LVS deck
# ==============================================================================

import shutil
import subprocess
import sys
from pathlib import Path

from spokelay import kit


def extract_netlist(gds, cell, workdir, error=RuntimeError, timeout=600):
    """The kit deck's extracted netlist of cell, as text."""
    script = kit.pdk_root() / "libs.tech/klayout/tech/lvs/run_lvs.py"
    if not script.is_file():
        raise error(f"{script} is missing")
    if shutil.which("klayout") is None:
        raise error("klayout is not on PATH, which the kit's LVS runner needs")
    workdir = Path(workdir)
    if workdir.exists():
        shutil.rmtree(workdir)
    workdir.mkdir(parents=True)
    result = subprocess.run([sys.executable, str(script), f"--layout={Path(gds).resolve()}",
                             f"--topcell={cell}", f"--run_dir={workdir.resolve()}", "--net_only"],
                            cwd=workdir, env=kit.tool_env(workdir), capture_output=True, text=True, timeout=timeout)
    (workdir / "runner.log").write_text(result.stdout + result.stderr)
    netlists = sorted(workdir.glob("*_extracted.cir"))
    if result.returncode != 0 or len(netlists) != 1:
        raise error(f"the kit's LVS deck failed on {gds}; see {workdir / 'runner.log'}")
    return netlists[0].read_text()
