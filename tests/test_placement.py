# -----------------------------------------------------------------------------
# test_placement.py   Common-centroid placement of the quad
# -----------------------------------------------------------------------------

import pytest

from ensemble_loops.flow.placement import PlacementError, centre, centroids, common_centroid
from ensemble_loops.primitives.translinear_quad import DEVICES, TranslinearQuad

SHAPES = [(2, 1), (2, 2), (2, 4), (2, 8), (4, 2), (4, 4), (4, 8), (6, 2), (6, 3), (6, 4)]
PITCHES = [(3.0, 5.0), (5.0, 3.0)]


def test_two_rows_example():
    assert common_centroid(DEVICES, 2, 2) == [["A", "B", "C", "OUT"], ["OUT", "C", "B", "A"]]


@pytest.mark.parametrize("units, rows", SHAPES)
@pytest.mark.parametrize("pitch_x, pitch_y", PITCHES)
def test_centroid_at_centre(units, rows, pitch_x, pitch_y):
    grid = common_centroid(DEVICES, units, rows)
    assert len(grid) == rows
    assert all(len(row) == len(DEVICES) * units // rows for row in grid)
    middle = centre(grid, pitch_x, pitch_y)
    found = centroids(grid, pitch_x, pitch_y)
    assert sorted(found) == sorted(DEVICES)
    for name, (x, y) in found.items():
        assert x == pytest.approx(middle[0], abs=1e-9)
        assert y == pytest.approx(middle[1], abs=1e-9)
    for name in DEVICES:
        assert sum(row.count(name) for row in grid) == units


def test_off_centre_grid_is_seen():
    grid = [["A", "A", "B", "B"], ["C", "C", "OUT", "OUT"]]
    middle = centre(grid, 2.0, 3.0)
    found = centroids(grid, 2.0, 3.0)
    assert found["A"] != pytest.approx(middle)
    assert found["OUT"] != pytest.approx(middle)


@pytest.mark.parametrize("units, rows", [(3, 2), (1, 1), (0, 1), (2, 3), (2, 0)])
def test_bad_grid(units, rows):
    with pytest.raises(PlacementError):
        common_centroid(DEVICES, units, rows)


@pytest.mark.magic
@pytest.mark.parametrize("units, rows", [(2, 2), (2, 4), (4, 2)])
def test_built_layout_centroid(tmp_path, quad_params, units, rows):
    params = dict(quad_params, units=units, rows=rows, w=20.0 * units * 2, fingers=2)
    quad = TranslinearQuad(params)
    quad.build(tmp_path)
    xs = [x for _, x, _ in quad.placements]
    ys = [y for _, _, y in quad.placements]
    middle = ((min(xs) + max(xs)) / 2, (min(ys) + max(ys)) / 2)
    assert middle[0] != pytest.approx(middle[1])
    for name in DEVICES:
        mine = [(x, y) for device, x, y in quad.placements if device == name]
        assert len(mine) == units
        assert sum(x for x, _ in mine) / units == pytest.approx(middle[0], abs=1e-6)
        assert sum(y for _, y in mine) / units == pytest.approx(middle[1], abs=1e-6)
