# -----------------------------------------------------------------------------
# conftest.py   Shared fixtures
# -----------------------------------------------------------------------------

from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


@pytest.fixture
def cases():
    return CASES


@pytest.fixture
def quad_params():
    return {"w": 200.0, "l": 2.0, "fingers": 10, "units": 2, "rows": 2, "dummy_fingers": 2}
