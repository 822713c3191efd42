# ==============================================================================
# conftest.py   Shared fixtures of the spokelay tests
# ==============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))
sys.path.insert(0, str(ROOT / "design/classe_pa"))
sys.path.insert(0, str(ROOT / "design/primitives"))
sys.path.insert(0, str(ROOT / "benches/cost"))
sys.path.insert(0, str(ROOT / "benches/gate"))
sys.path.insert(0, str(ROOT / "benches/wiring"))
sys.path.insert(0, str(ROOT / "benches/study/output_stage"))
sys.path.insert(0, str(ROOT / "benches/enable"))
sys.path.insert(0, str(ROOT / "benches/drive"))
sys.path.insert(0, str(ROOT / "benches/wells"))
sys.path.insert(0, str(ROOT / "benches/spiral"))


@pytest.fixture(scope="session")
def root():
    return ROOT


@pytest.fixture(scope="session", autouse=True)
def bench_runs(request, tmp_path_factory):
    """The stage bench runs of every selected module, started before the first
    test so that they share the cores with the rest of the session."""
    import stage_runs as launcher

    selected = {Path(str(item.path)).name for item in request.session.items
                if "runs" in item.fixturenames}
    names = [name for module, runs in launcher.MODULES.items() if module in selected
             for name in runs]
    runs = launcher.start(ROOT, tmp_path_factory.mktemp("stage_runs"), names)
    yield runs
    runs.stop()
