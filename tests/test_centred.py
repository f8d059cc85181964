# -----------------------------------------------------------------------------
# test_centred.py   Input leg counts that the output array arranges
# -----------------------------------------------------------------------------

import pytest

from ensemble_loops.flow.spice_run import SizingError
from ensemble_loops.muldiv.design import block_design
from ensemble_loops.muldiv.sizing.corners import arranged


def test_nearest_count_that_fills_the_rows_either_side():
    design = block_design()
    assert arranged(design, 135.6) == 135
    assert arranged(design, 134.4) == 135


def test_no_arrangeable_count_within_reach_fails():
    assert arranged(block_design(), 136.0, reach=1) == 135
    with pytest.raises(SizingError, match="no input leg near 136.0 units"):
        arranged(block_design(), 136.0, reach=0)
