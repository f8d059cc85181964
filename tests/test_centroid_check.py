# -----------------------------------------------------------------------------
# test_centroid_check.py   Centroid check on drawn and built arrays
# -----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from ensemble_loops.flow import centroid_check, kit
from ensemble_loops.flow.centroid_check import FAILED, PASSED, UNUSABLE
from ensemble_loops.flow.ring_check import GDS_HEADER, read_top

ROOT  = Path(__file__).resolve().parent.parent
FAULT = ROOT / "tests" / "faults" / "centroid_swap.patch"
NETS  = ["--net", "G", "--net", "Q"]

DBU = 0.001

# fake fingers (um): strips and gates alternate at half the pitch
PITCH      = 2.0
HALF_W     = 1.0      # half the diffusion height, so W = 2 um
POLY_HALF  = 0.25     # L = 0.5 um
GATE_RISE  = 1.5      # gate contact above the diffusion middle
TRACK_BASE = 2.5      # first metal 3 track above the diffusion middle
TRACK_STEP = 0.6
WIRE       = 0.3


# -----------------------------------------------------------------------------
# Drawing helpers
# -----------------------------------------------------------------------------

def to_dbu(value):
    return int(round(value / DBU))


class Drawing:
    """Flat pfet fingers with their nets routed on metal 3 tracks and metal 2 columns."""

    def __init__(self, name="array"):
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.cell = self.layout.create_cell(name)
        self.stubs = []       # (net, x, y of the contact, y of the row)

    def rect(self, pair, x1, y1, x2, y2):
        box = db.Box(to_dbu(x1), to_dbu(y1), to_dbu(x2), to_dbu(y2))
        self.cell.shapes(self.layout.layer(*pair)).insert(box)

    def square(self, pair, x, y, size):
        self.rect(pair, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def contact(self, net, x, y, row):
        for pair, size in ((kit.LICON, 0.17), (kit.LI, WIRE), (kit.MCON, 0.17),
                           (kit.MET1, WIRE), (kit.VIA1, 0.15), (kit.MET2, WIRE)):
            self.square(pair, x, y, size)
        self.stubs.append((net, x, y, row))

    def fingers(self, x0, y, strips, gates):
        """One diffusion from x0 with a gate between each pair of strips."""
        assert len(strips) == len(gates) + 1
        right = x0 + PITCH * len(gates)
        self.rect(kit.DIFF, x0 - 0.5, y - HALF_W, right + 0.5, y + HALF_W)
        self.rect(kit.PSDM, x0 - 0.7, y - HALF_W - 0.2, right + 0.7, y + HALF_W + 0.2)
        for index, net in enumerate(strips):
            self.contact(net, x0 + index * PITCH, y, y)
        for index, net in enumerate(gates):
            x = x0 + index * PITCH + PITCH / 2
            self.rect(kit.POLY, x - POLY_HALF, y - HALF_W - 0.2, x + POLY_HALF,
                      y + GATE_RISE + 0.3)
            self.contact(net, x, y + GATE_RISE, y)

    def unit(self, x, y, gate, drain, source="VDD"):
        """A single finger whose gate centre is (x, y)."""
        self.fingers(x - PITCH / 2, y, [source, drain], [gate])

    def dummy(self, x, y):
        self.unit(x, y, "VDD", "VDD")

    def write(self, path, unlabelled=(), labelled=None):
        nets = sorted({net for net, _, _, _ in self.stubs})
        rows = sorted({row for _, _, _, row in self.stubs})
        right = max(x for _, x, _, _ in self.stubs) + 2.0
        column = {net: right + index * 1.0 for index, net in enumerate(nets)}
        track = {(row, net): row + TRACK_BASE + index * TRACK_STEP
                 for row in rows for index, net in enumerate(nets)}

        used = {}
        for net, x, y, row in self.stubs:
            y_track = track[(row, net)]
            self.rect(kit.MET2, x - WIRE / 2, y, x + WIRE / 2, y_track)
            for pair, size in ((kit.VIA2, 0.2), (kit.MET2, WIRE), (kit.MET3, WIRE)):
                self.square(pair, x, y_track, size)
            used[(row, net)] = min(used.get((row, net), x), x)
        for (row, net), left in used.items():
            y_track = track[(row, net)]
            self.rect(kit.MET3, left - WIRE / 2, y_track - WIRE / 2, column[net] + WIRE / 2,
                      y_track + WIRE / 2)
            for pair, size in ((kit.VIA2, 0.2), (kit.MET2, WIRE), (kit.MET3, WIRE)):
                self.square(pair, column[net], y_track, size)

        top = max(track.values()) + 1.0
        for net in nets:
            low = min(track[(row, net)] for row, name in used if name == net)
            self.rect(kit.MET2, column[net] - WIRE / 2, low, column[net] + WIRE / 2, top)
            named = net not in unlabelled if labelled is None else net in labelled
            if named:
                text = db.Text(net, db.Trans(db.Point(to_dbu(column[net]), to_dbu(top - 0.5))))
                self.cell.shapes(self.layout.layer(*kit.LABEL[kit.MET2])).insert(text)
        self.layout.write(str(path))
        return path


def dac(swap=None):
    """Three rows of five fingers: base on G, bit 0 in the middle, bit 1 at two corners.

    swap moves bit 0 to the column given, and the base unit there to the middle.
    """
    drawing = Drawing("dac")
    middle = 2
    rows = [("VDD VDD Q VDD Q VDD", "VDD GS1 G G G"),
            ("VDD Q VDD Q VDD Q", "G G GS0 G G"),
            ("VDD Q VDD Q VDD VDD", "G G G GS1 VDD")]
    for row, (strips, gates) in enumerate(rows):
        gates = gates.split()
        if row == 1 and swap is not None:
            gates[middle], gates[swap] = gates[swap], gates[middle]
        drawing.fingers(0.0, row * 8.0, strips.split(), gates)
    return drawing


def mirror(order="DABBAD", name="mirror"):
    """One row of single fingers 4 um apart, gates on G and drains on the legs."""
    drawing = Drawing(name)
    for index, symbol in enumerate(order):
        x = index * 4.0
        if symbol == "D":
            drawing.dummy(x, 0.0)
        else:
            drawing.unit(x, 0.0, "G", symbol)
    return drawing


def placed(units, name="placed"):
    """Single fingers at the given x, one row, as {drain: [x, ...]} with gates on G."""
    drawing = Drawing(name)
    for drain, xs in units.items():
        for x in xs:
            drawing.unit(x, 0.0, "G", drain)
    return drawing


def run(capsys, *arguments):
    status = centroid_check.main([str(item) for item in arguments])
    out, err = capsys.readouterr()
    return status, out, err


def failures(out, cell):
    lines = out.splitlines()
    assert lines[-1].startswith(f"centroid_check: {cell} fails: ")
    return lines[:-1]


# -----------------------------------------------------------------------------
# Good arrays
# -----------------------------------------------------------------------------

def test_dac_array_passes(tmp_path, capsys):
    path = dac().write(tmp_path / "dac.gds", unlabelled=("GS0", "GS1"))
    status, out, err = run(capsys, path, *NETS)
    assert status == PASSED, out + err
    assert out == "centroid_check: dac: 3 groups, 13 units, 2 dummies\n"


def test_mirror_array_passes(tmp_path, capsys):
    path = mirror().write(tmp_path / "mirror.gds")
    status, out, err = run(capsys, path, "--net", "G", "-v")
    assert status == PASSED, out + err
    assert out.splitlines() == [
        "centroid_check: mirror: 2 units on gate G and drain A lie 0.000 um in x and 0.000 um in "
        "y from the array centre, within 0.000 um and 0.000 um",
        "centroid_check: mirror: 2 units on gate G and drain B lie 0.000 um in x and 0.000 um in "
        "y from the array centre, within 0.000 um and 0.000 um",
        "centroid_check: mirror: 2 groups, 4 units, 2 dummies"]


def test_both_cells_legs_in_one_array(tmp_path, capsys):
    """Mirror legs on G beside DAC segments on Q, all in one array."""
    drawing = Drawing("joint")
    for x, gate, drain in ((0.0, "G", "PI"), (4.0, "GS0", "Q"), (8.0, "G", "Q"),
                           (12.0, "G", "Q"), (16.0, "GS0", "Q"), (20.0, "G", "PI")):
        drawing.unit(x, 0.0, gate, drain)
    path = drawing.write(tmp_path / "joint.gds", unlabelled=("GS0",))
    status, out, err = run(capsys, path, *NETS)
    assert status == PASSED, out + err
    assert out == "centroid_check: joint: 3 groups, 6 units, 0 dummies\n"


def test_switches_and_cascodes_are_left_out(tmp_path, capsys):
    """Devices with no source or drain on the supply, or no named net, are no units."""
    drawing = mirror("DABBAD", "mixed")
    drawing.unit(40.0, 0.0, "CP", "OUT", source="Q")      # a cascode
    drawing.unit(44.0, 0.0, "TB", "GS0", source="G")      # a pass gate
    drawing.unit(48.0, 0.0, "TRIM", "GS0")                 # a tie-off
    path = drawing.write(tmp_path / "mixed.gds", unlabelled=("GS0",))
    status, out, err = run(capsys, path, *NETS)
    assert status == PASSED, out + err
    assert out == "centroid_check: mixed: 2 groups, 4 units, 2 dummies\n"


def test_units_sit_at_their_gate_centres(tmp_path):
    drawing = Drawing("centres")
    drawing.unit(0.0, 0.0, "G", "A")
    drawing.fingers(6.0, 8.0, ["VDD", "A", "VDD"], ["G", "G"])
    layout, top = read_top(drawing.write(tmp_path / "centres.gds"))
    found, labels = centroid_check.extract(*centroid_check.flattened(layout, top))
    assert sorted((device.x, device.y) for device in found) == [(0.0, 0.0), (7.0, 8.0),
                                                                (9.0, 8.0)]
    assert labels == {"VDD", "G", "A"}


# -----------------------------------------------------------------------------
# Swapped units
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("order, a_offset", [("DBABAD", 2.0), ("DABABD", -2.0)],
                         ids=["b_left", "a_left"])
def test_swapped_legs_fail(tmp_path, capsys, order, a_offset):
    path = mirror(order).write(tmp_path / "mirror.gds")
    status, out, _ = run(capsys, path, "--net", "G")
    assert status == FAILED
    lines = failures(out, "mirror")
    assert sorted(lines) == [
        f"centroid_check: mirror: 2 units on gate G and drain A lie {a_offset:.3f} um in x and "
        "0.000 um in y from the array centre, where 0.000 um and 0.000 um are allowed",
        f"centroid_check: mirror: 2 units on gate G and drain B lie {-a_offset:.3f} um in x and "
        "0.000 um in y from the array centre, where 0.000 um and 0.000 um are allowed"]
    assert out.splitlines()[-1] == ("centroid_check: mirror fails: 2 of 2 groups off the array "
                                    "centre")


@pytest.mark.parametrize("column, offset", [(3, 2.0), (1, -2.0)], ids=["right", "left"])
def test_swapped_gates_fail(tmp_path, capsys, column, offset):
    """Bit 0 one column off the middle and a base unit in its place, as in the planted fault."""
    path = dac(swap=column).write(tmp_path / "dac.gds", unlabelled=("GS0", "GS1"))
    status, out, _ = run(capsys, path, *NETS)
    assert status == FAILED
    assert failures(out, "dac") == [
        f"centroid_check: dac: 1 unit on an unlabelled gate and drain Q lies {offset:.3f} um in x "
        "and 0.000 um in y from the array centre, where 0.000 um and 0.000 um are allowed",
        f"centroid_check: dac: 10 units on gate G and drain Q lie {-offset / 10:.3f} um in x and "
        "0.000 um in y from the array centre, where 0.000 um and 0.000 um are allowed"]


# -----------------------------------------------------------------------------
# Tolerances
# -----------------------------------------------------------------------------

# B spans 0 to 40 um, so the centre is 20 um. A's third unit, 4 um right of
# it, is the nearest slot, so three units may lie 4 / 3 um off.
@pytest.mark.parametrize("far, status", [(32.0, PASSED), (32.015, FAILED)],
                         ids=["at_limit", "one_grid_past"])
def test_odd_count_tolerance(tmp_path, capsys, far, status):
    path = placed({"A": [8.0, far, 24.0], "B": [0.0, 40.0]}).write(tmp_path / "odd.gds")
    found, out, _ = run(capsys, path, "--net", "G", "-v")
    assert found == status
    line = [line for line in out.splitlines() if "3 units" in line][0]
    assert f"lie {(8.0 + far + 24.0) / 3 - 20.0:.3f} um in x" in line
    assert "1.333 um and 0.000 um" in line


@pytest.mark.parametrize("far, status", [(28.002, PASSED), (28.01, FAILED)],
                         ids=["one_dbu", "one_grid"])
def test_even_count_is_exact(tmp_path, capsys, far, status):
    path = placed({"A": [12.0, far], "B": [0.0, 40.0]}).write(tmp_path / "even.gds")
    found, out, _ = run(capsys, path, "--net", "G")
    assert found == status, out


def test_rows_count_in_y(tmp_path, capsys):
    """Two rows 8 um apart, leg A twice in the lower one."""
    drawing = Drawing("rows")
    for x, y, leg in ((0.0, 0.0, "A"), (4.0, 0.0, "A"), (0.0, 8.0, "B"), (4.0, 8.0, "B")):
        drawing.unit(x, y, "G", leg)
    status, out, _ = run(capsys, drawing.write(tmp_path / "rows.gds"), "--net", "G")
    assert status == FAILED
    assert "2 units on gate G and drain A lie 0.000 um in x and -4.000 um in y" in out


@pytest.mark.parametrize("left, right", [("A", "C"), ("C", "A")])
def test_centred_odd_groups_apart(tmp_path, capsys, left, right):
    """Two single units beside the centre, each as near as one unit can be."""
    drawing = placed({left: [16.0], right: [24.0], "B": [0.0, 40.0]}, "pair")
    path = drawing.write(tmp_path / "pair.gds")
    status, out, _ = run(capsys, path, "--net", "G")
    assert status == FAILED
    first, second = sorted([left, right])
    gap = -8.0 if first == left else 8.0
    assert failures(out, "pair") == [
        f"centroid_check: pair: 1 unit on gate G and drain {first} lies {gap:.3f} um in x and "
        f"0.000 um in y from 1 unit on gate G and drain {second}, where 4.000 um and 0.000 um "
        "are allowed"]
    assert out.splitlines()[-1] == "centroid_check: pair fails: 1 pair of groups apart"


def group(units):
    net = centroid_check.Net(0, "G")
    return centroid_check.Group(net, net, [(float(index), 0.0) for index in range(units)])


@pytest.mark.parametrize("first, second, allowed", [
    (1, 3, 5.0), (3, 1, 5.0),              # one unit and an odd group: the sum
    (1, 1, 4.0), (3, 5, 1.0), (5, 3, 1.0),  # any other pair: the greater
    (1, 2, 4.0), (2, 1, 4.0),
])
def test_pair_allowance(first, second, allowed):
    allowances = {1: 4.0, 2: 0.0, 3: 1.0, 5: 0.5}
    found = centroid_check.pair_allowance(group(first), group(second), allowances[first],
                                          allowances[second])
    assert found == pytest.approx(allowed)


# A's unit takes the slot 4 um left of the centre and C's odd unit its twin,
# so C may lie 4 / 3 um right and the pair 16 / 3 um apart, past the greater
# allowance. A pair further apart than the sum has a group off the centre.
@pytest.mark.parametrize("side", [1, -1], ids=["single_left", "single_right"])
@pytest.mark.parametrize("far, status", [(32.0, PASSED), (32.015, FAILED)],
                         ids=["at_sum", "one_grid_past"])
def test_single_and_odd_group_apart_by_the_sum(tmp_path, capsys, side, far, status):
    def at(x):
        return 20.0 + side * (x - 20.0)

    units = {"A": [at(16.0)], "C": [at(8.0), at(24.0), at(far)], "B": [0.0, 40.0]}
    path = placed(units, "sum").write(tmp_path / "sum.gds")
    found, out, err = run(capsys, path, "--net", "G", "-v")
    assert found == status, out + err
    offset = side * ((8.0 + 24.0 + far) / 3 - 20.0)
    if status == PASSED:
        assert out.splitlines()[-1] == "centroid_check: sum: 3 groups, 6 units, 0 dummies"
        assert (f"3 units on gate G and drain C lie {offset:.3f} um in x and 0.000 um in y "
                "from the array centre, within 1.333 um") in out
        return
    assert [line for line in failures(out, "sum") if "allowed" in line] == [
        f"centroid_check: sum: 3 units on gate G and drain C lie {offset:.3f} um in x and "
        "0.000 um in y from the array centre, where 1.333 um and 0.000 um are allowed"]


def test_greater_allowance_alone_fails_that_pair(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(centroid_check, "pair_allowance",
                        lambda first, second, a, b: max(a, b))
    units = {"A": [16.0], "C": [8.0, 24.0, 32.0], "B": [0.0, 40.0]}
    path = placed(units, "sum").write(tmp_path / "sum.gds")
    status, out, _ = run(capsys, path, "--net", "G")
    assert status == FAILED
    assert out.splitlines()[-1] == "centroid_check: sum fails: 1 pair of groups apart"


# -----------------------------------------------------------------------------
# The worst group first
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("units, worst, offset", [
    ({"X": [8.0, 36.0], "Y": [12.0, 26.0]}, "X", 2.0),
    ({"X": [4.0, 32.0], "Y": [14.0, 28.0]}, "X", -2.0),
    ({"X": [12.0, 26.0], "Y": [8.0, 36.0]}, "Y", 2.0),
    ({"X": [14.0, 28.0], "Y": [4.0, 32.0]}, "Y", -2.0),
], ids=["x_right", "x_left", "y_right", "y_left"])
def test_worst_group_named_first(tmp_path, capsys, units, worst, offset):
    path = placed(dict(units, B=[0.0, 40.0]), "worst").write(tmp_path / "worst.gds")
    status, out, _ = run(capsys, path, "--net", "G")
    assert status == FAILED
    lines = failures(out, "worst")
    assert len(lines) == 2
    assert lines[0].startswith(f"centroid_check: worst: 2 units on gate G and drain {worst} lie "
                               f"{offset:.3f} um in x")
    assert out.splitlines()[-1] == "centroid_check: worst fails: 2 of 3 groups off the array centre"


@pytest.mark.parametrize("order", ["good_first", "bad_first"])
def test_worst_file_sets_the_exit_status(tmp_path, capsys, order):
    good = mirror(name="good").write(tmp_path / "good.gds")
    bad = mirror("DBABAD", "bad").write(tmp_path / "bad.gds")
    missing = tmp_path / "missing.gds"
    pair = [good, bad] if order == "good_first" else [bad, good]
    status, out, _ = run(capsys, *pair, "--net", "G")
    assert status == FAILED
    assert "centroid_check: good: 2 groups" in out and "centroid_check: bad fails" in out
    trio = [bad, missing] if order == "good_first" else [missing, bad]
    status, _, err = run(capsys, *trio, "--net", "G")
    assert status == UNUSABLE
    assert str(missing) in err


# -----------------------------------------------------------------------------
# Inputs that cannot be checked
# -----------------------------------------------------------------------------

def two_top_cells(path):
    layout = db.Layout()
    layout.dbu = DBU
    layout.create_cell("left")
    layout.create_cell("right")
    layout.write(str(path))


def no_cells(path):
    db.Layout().write(str(path))


def no_units(path):
    """A tie-off, a dummy and a cascode, and no device that is a unit."""
    drawing = Drawing("stray")
    drawing.unit(0.0, 0.0, "TRIM", "TB")
    drawing.dummy(4.0, 0.0)
    drawing.unit(8.0, 0.0, "G", "OUT", source="Q")
    drawing.write(path, unlabelled=("TB",))


def no_labels(path):
    mirror().write(path, labelled=())


def no_vdd(path):
    mirror().write(path, unlabelled=("VDD",))


@pytest.mark.parametrize("make, says", [
    (None, "no such file"),
    (lambda path: path.write_text("trim_dac\n"), "not a GDS stream file"),
    (lambda path: path.write_bytes(b""), "empty file"),
    (lambda path: path.write_bytes(GDS_HEADER + b"\x02\x58\x00\x06"), "unreadable GDS"),
    (no_cells, "no cells"),
    (two_top_cells, "2 top cells (left, right), one expected"),
    (no_units, "cell stray has no unit with a source or drain on VDD and its gate or drain on "
               "G or Q"),
    (no_labels, "cell mirror has no labelled net"),
    (no_vdd, "cell mirror has no net labelled VDD"),
], ids=["missing", "garbled", "empty", "truncated", "no_cells", "two_tops", "no_units",
        "no_labels", "no_supply"])
def test_unusable_input_fails(tmp_path, capsys, make, says):
    path = tmp_path / "input.gds"
    if make:
        make(path)
    status, out, err = run(capsys, path, *NETS)
    assert status == UNUSABLE
    assert not out
    assert err.startswith(f"centroid_check: {path}: {says}")
    assert len(err.splitlines()) == 1


def test_truncated_built_array_fails(tmp_path, capsys):
    path = dac().write(tmp_path / "dac.gds", unlabelled=("GS0", "GS1"))
    data = path.read_bytes()
    path.write_bytes(data[:len(data) // 2])
    status, out, err = run(capsys, path, *NETS)
    assert status == UNUSABLE
    assert not out and "unreadable GDS" in err


def test_named_net_missing_fails(tmp_path, capsys):
    path = mirror().write(tmp_path / "mirror.gds")
    status, _, err = run(capsys, path, "--net", "G", "--net", "PI")
    assert status == UNUSABLE
    assert err == f"centroid_check: {path}: cell mirror has no net labelled PI\n"


def test_command_line_exit_status(tmp_path):
    good = mirror(name="good").write(tmp_path / "good.gds")
    bad = mirror("DBABAD", "bad").write(tmp_path / "bad.gds")
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    command = [sys.executable, "-m", "ensemble_loops.flow.centroid_check"]
    for arguments, status in (([good, "--net", "G"], PASSED), ([good, bad, "--net", "G"], FAILED),
                              ([good], UNUSABLE), (["--net", "G"], UNUSABLE)):
        done = subprocess.run(command + [str(item) for item in arguments], env=environment,
                              capture_output=True, text=True, cwd=tmp_path)
        assert done.returncode == status, done.stdout + done.stderr


# -----------------------------------------------------------------------------
# Built cells
# -----------------------------------------------------------------------------

# Every group lies on the centre but the odd ones, given by units as (x, y)
# offsets in um. Bit 0 and the odd leg take the slots either side of it.
BUILT = [
    ("trim_dac", "params/trim_dac.toml", "trim_dac: 7 groups, 286 units, 22 dummies",
     {1: (-4.625, 0.0), 135: (0.034, 0.0)}),
    ("trim_dac", "tests/cases/dac_small.toml", "trim_dac_small: 5 groups, 54 units, 6 dummies",
     {1: (1.625, 0.0), 39: (-0.042, 0.0)}),
    ("cascode_mirror", "params/cascode_mirror.toml",
     "cascode_mirror: 1 group, 135 units, 18 dummies", {135: (0.0, 0.0)}),
    ("cascode_mirror", "tests/cases/mirror_base.toml",
     "mirror_base: 1 group, 135 units, 2 dummies", {135: (0.0, 0.0)}),
    ("cascode_mirror", "tests/cases/mirror_one_to_two.toml",
     "cascode_mirror_one_to_two: 2 groups, 12 units, 4 dummies", {}),
]

OFFSET = re.compile(r": (\d+) units? on .* lies? (-?\d+\.\d+) um in x and (-?\d+\.\d+) um in y "
                    r"from the array centre, within ")


def build(primitive, params, name, out, root=ROOT):
    environment = dict(os.environ, PYTHONPATH=str(root))
    done = subprocess.run([sys.executable, "-m", "ensemble_loops", primitive, str(root / params),
                           "--name", name, "--out", str(out)], env=environment, cwd=root,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return Path(out) / "gds" / f"{name}.gds"


@pytest.mark.magic
@pytest.mark.parametrize("primitive, params, summary, odd", BUILT,
                         ids=[summary.split(":")[0] for _, _, summary, _ in BUILT])
def test_built_cell_passes(tmp_path, capsys, primitive, params, summary, odd):
    gds = build(primitive, params, summary.split(":")[0], tmp_path)
    status, out, err = run(capsys, gds, *NETS, "-v")
    assert status == PASSED, out + err
    lines = out.splitlines()
    assert lines[-1] == f"centroid_check: {summary}"
    found = {}
    for line in lines[:-1]:
        match = OFFSET.search(line)
        assert match, line
        offset = (float(match.group(2)), float(match.group(3)))
        if offset != (0.0, 0.0):
            found[int(match.group(1))] = offset
    assert found == {units: offset for units, offset in odd.items() if offset != (0.0, 0.0)}


@pytest.mark.magic
def test_planted_fault_fails(tmp_path, capsys):
    copy = tmp_path / "copy"
    copy.mkdir()
    shutil.copytree(ROOT / "ensemble_loops", copy / "ensemble_loops",
                    ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "params", copy / "params")
    done = subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=copy, capture_output=True,
                          text=True)
    assert done.returncode == 0, done.stdout + done.stderr

    gds = build("trim_dac", "params/trim_dac.toml", "trim_dac", copy / "build", root=copy)
    status, out, _ = run(capsys, gds, *NETS)
    assert status == FAILED
    assert failures(out, "trim_dac") == [
        "centroid_check: trim_dac: 1 unit on an unlabelled gate and drain Q lies -4.625 um in x "
        "and -4.050 um in y from the array centre, where 4.625 um and 0.000 um are allowed",
        "centroid_check: trim_dac: 120 units on gate G and drain Q lie 0.000 um in x and "
        "0.034 um in y from the array centre, where 0.000 um and 0.000 um are allowed"]

    # the written netlist is the clean one, so only the drawing tells
    clean = build("trim_dac", "params/trim_dac.toml", "trim_dac", tmp_path / "clean")
    written = Path("spice") / "trim_dac.spice"
    assert (copy / "build" / written).read_text() == (clean.parents[1] / written).read_text()
