# ==============================================================================
# spice.py   ngspice run folders with the kit's models
# ==============================================================================

import os
from pathlib import Path

from spokelay import kit


def prepare(workdir):
    """Writes the kit's .spiceinit, held to one thread, and returns the env."""
    kit_init = kit.pdk_root() / "libs.tech/ngspice/.spiceinit"
    if not kit_init.is_file():
        raise kit.KitError(f"{kit_init} is missing")
    (Path(workdir) / ".spiceinit").write_text(kit_init.read_text() + "\nset num_threads=1\n")
    return dict(os.environ, PDK=kit.KIT, OMP_NUM_THREADS="1")
