# -----------------------------------------------------------------------------
# test_hvi_check.py   HVI check on drawn and built layouts
# -----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from ensemble_loops.flow import hvi_check, kit
from ensemble_loops.flow.ring_check import FAILED, PASSED, UNUSABLE, UnusableLayout
from ensemble_loops.primitives.guard_ring import KINDS, GuardRing

ROOT = Path(__file__).resolve().parent.parent
DBU  = 0.001
RULE = kit.HVI_OVER_TAP


def um(value):
    return int(round(value / DBU))


def rect(cell, pair, x1, y1, x2, y2):
    cell.shapes(cell.layout().layer(*pair)).insert(db.Box(um(x1), um(y1), um(x2), um(y2)))


def write(tmp_path, draw, name="probe"):
    layout = db.Layout()
    layout.dbu = DBU
    cell = layout.create_cell(name)
    draw(cell)
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return path


def tap_in_hvi(cell, x, enclosure, pair=kit.TAP):
    """A 1 um square of tap or diffusion at x, with HVI the given distance beyond it."""
    rect(cell, pair, x, 0.0, x + 1.0, 1.0)
    rect(cell, kit.HVI, x - enclosure, -enclosure, x + 1.0 + enclosure, 1.0 + enclosure)


# -----------------------------------------------------------------------------
# Drawn cases
# -----------------------------------------------------------------------------

def test_enclosure_at_the_rule_passes(tmp_path):
    result = hvi_check.check_file(write(tmp_path, lambda cell: tap_in_hvi(cell, 0.0, RULE)))
    assert result.failures == [] and result.shapes == 1


@pytest.mark.parametrize("pair", [kit.TAP, kit.DIFF])
def test_enclosure_just_short_fails(tmp_path, pair):
    short = round(RULE - kit.GRID, 6)
    result = hvi_check.check_file(write(tmp_path, lambda cell: tap_in_hvi(cell, 0.0, short, pair)))
    assert len(result.failures) == 4
    assert result.least() == pytest.approx(short, abs=1e-6)
    assert "fails" in result.summary() and f"{short:.3f} um" in result.summary()


def test_shorter_on_one_side_only_fails_there(tmp_path):
    def draw(cell):
        rect(cell, kit.TAP, 0.0, 0.0, 1.0, 1.0)
        rect(cell, kit.HVI, -RULE, -RULE, 1.0 + RULE - kit.GRID, 1.0 + RULE)
    result = hvi_check.check_file(write(tmp_path, draw))
    assert [(x, y) for x, y, _, _ in result.failures] == [pytest.approx((1.175, 0.5))]


@pytest.mark.parametrize("first, second", [(0.10, 0.15), (0.15, 0.10)])
def test_least_enclosure_in_either_order(tmp_path, first, second):
    def draw(cell):
        tap_in_hvi(cell, 0.0, first)
        tap_in_hvi(cell, 5.0, second)
    result = hvi_check.check_file(write(tmp_path, draw))
    assert result.least() == pytest.approx(0.10, abs=1e-6)
    assert len(result.failures) == 8
    assert [x for x, _, _, _ in result.failures] == sorted(x for x, _, _, _ in result.failures)


def test_diffusion_across_the_hvi_edge_fails(tmp_path):
    def draw(cell):
        rect(cell, kit.DIFF, 0.0, 0.0, 2.0, 1.0)
        rect(cell, kit.HVI, -RULE, -RULE, 1.0, 1.0 + RULE)
    result = hvi_check.check_file(write(tmp_path, draw))
    assert any(enclosure is None and "outside HVI" in line
               for _, _, enclosure, line in result.failures)


def test_no_hvi_at_all_fails(tmp_path):
    result = hvi_check.check_file(write(tmp_path, lambda cell: rect(cell, kit.TAP, 0, 0, 1, 1)))
    assert len(result.failures) == 1 and result.least() is None
    assert "fails: 1 place below" in result.summary()


# -----------------------------------------------------------------------------
# Inputs that cannot be checked
# -----------------------------------------------------------------------------

def test_missing_file_is_unusable(tmp_path):
    with pytest.raises(UnusableLayout, match="no such file"):
        hvi_check.check_file(tmp_path / "absent.gds")


def test_garbled_file_is_unusable(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x00\x03" + b"\xff" * 40)
    with pytest.raises(UnusableLayout, match="unreadable GDS"):
        hvi_check.check_file(path)


def test_cell_without_diffusion_is_unusable(tmp_path):
    path = write(tmp_path, lambda cell: rect(cell, kit.HVI, 0, 0, 1, 1))
    with pytest.raises(UnusableLayout, match="no diffusion or tap"):
        hvi_check.check_file(path)


# -----------------------------------------------------------------------------
# Command line and exit status
# -----------------------------------------------------------------------------

def test_exit_status_of_each_outcome(tmp_path, capsys):
    good = write(tmp_path, lambda cell: tap_in_hvi(cell, 0.0, RULE), "good")
    bad = write(tmp_path, lambda cell: tap_in_hvi(cell, 0.0, 0.125), "bad")
    assert hvi_check.main([str(good)]) == PASSED
    assert hvi_check.main([str(good), str(bad)]) == FAILED
    assert hvi_check.main([str(bad), str(tmp_path / "absent.gds")]) == UNUSABLE
    assert hvi_check.main([str(tmp_path / "absent.gds"), str(good)]) == UNUSABLE
    out = capsys.readouterr().out
    assert "hvi_check: bad fails: 4 places" in out and "hvi_check: good: 1 diffusion" in out


def test_command_line_runs_as_a_module(tmp_path):
    bad = write(tmp_path, lambda cell: tap_in_hvi(cell, 0.0, 0.125), "bad")
    run = subprocess.run([sys.executable, "-m", "ensemble_loops.flow.hvi_check", str(bad)],
                         cwd=ROOT, capture_output=True, text=True, check=False)
    assert run.returncode == FAILED and "least enclosure 0.125 um" in run.stdout


# -----------------------------------------------------------------------------
# Rings of the library, drawn without their occupant
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("kind", KINDS)
def test_every_ring_type_meets_the_rule(tmp_path, kind):
    result = hvi_check.check_file(write(tmp_path, lambda cell: GuardRing.draw(cell, 0, 0, 4, 4,
                                                                               kind)))
    assert result.failures == []


def test_shared_ring_meets_the_rule(tmp_path):
    holes = [(0.0, 0.0, 4.0, 4.0), (7.95, 0.0, 3.0, 5.5)]
    result = hvi_check.check_file(write(tmp_path, lambda cell: GuardRing.draw_shared(cell, holes)))
    assert result.failures == []
