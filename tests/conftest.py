# -----------------------------------------------------------------------------
# conftest.py   Shared fixtures
# -----------------------------------------------------------------------------

from pathlib import Path

import pytest

from ensemble_loops.muldiv.sizing import study
from ensemble_loops.muldiv.sizing.corners import sized

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


@pytest.fixture
def cases():
    return CASES


@pytest.fixture
def quad_params():
    return {"w": 200.0, "l": 2.0, "fingers": 10, "units": 2, "rows": 2, "dummy_fingers": 2}


@pytest.fixture(scope="session")
def block(tmp_path_factory):
    """The sized block and the kit's curves at every corner, swept once."""
    return sized(tmp_path_factory.mktemp("curves"), extra=study.geometries())
