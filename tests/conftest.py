# ==============================================================================
# conftest.py   Shared fixtures of the spokelay tests
# ==============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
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
