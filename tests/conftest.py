# -----------------------------------------------------------------------------
# conftest.py   Shared fixtures
# -----------------------------------------------------------------------------

from pathlib import Path

import klayout.db as db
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


def drawn(gds):
    """Top cell of a built GDS, and a merged region of one layer of it."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()

    def region(pair):
        return db.Region(top.begin_shapes_rec(layout.layer(*pair))).merged()

    return top, region
