# -----------------------------------------------------------------------------
# test_loops.py   Phase margin of the follower loops, bench and arithmetic
# -----------------------------------------------------------------------------

import importlib.util
import math
import re
import shutil
from pathlib import Path
from string import Template

import numpy as np
import pytest

from ensemble_loops.flow import kit, xschem
from ensemble_loops.flow.spice_run import run_ngspice
from ensemble_loops.muldiv import schematic
from ensemble_loops.muldiv.calibration import bits
from ensemble_loops.muldiv.design import block_design

ROOT    = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CASES   = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("loops", BENCHES / "loops.py")
loops = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loops)

# stand-in loops well inside the band, each at 65.5 degrees
EASY = {"unity": 1e6, "pole": 2e6}


def two_pole(margin, crossing=1e6):
    """Unity frequency and pole, in Hz, of L = w0 / (s (1 + s / p)) with this margin."""
    ratio = math.tan(math.radians(90 - margin))
    return {"unity": crossing * math.sqrt(1 + ratio ** 2), "pole": crossing / ratio}


# -----------------------------------------------------------------------------
# Loop gain arithmetic
# -----------------------------------------------------------------------------

def closed_loop(unity, pole, frequencies):
    s = 2j * math.pi * frequencies
    gain = 2 * math.pi * unity / (s * (1 + s / (2 * math.pi * pole)))
    return gain / (1 + gain)


@pytest.mark.parametrize("margin", [44.5, 45.5, 30.0, 75.0])
def test_margin_of_a_two_pole_loop(margin):
    frequencies = np.logspace(1, 9, 81)
    closed = closed_loop(**two_pole(margin), frequencies=frequencies)
    degrees, crossing = loops.margin(frequencies, closed)
    assert degrees == pytest.approx(margin, abs=0.1)
    assert crossing == pytest.approx(1e6, rel=0.02)


def test_a_loop_that_never_falls_through_unity_fails():
    frequencies = np.logspace(1, 9, 81)
    with pytest.raises(loops.LoopError, match="never falls"):
        loops.margin(frequencies, closed_loop(5e9, 5e10, frequencies))


@pytest.mark.parametrize("phases", [(-100, -150), (-150, -100)])
def test_the_least_of_two_falls_counts(phases):
    # |L| falls through 1 at 10 kHz and at 100 MHz, and rises at 1 MHz between
    frequencies = np.logspace(1, 9, 81)
    size = np.select([frequencies < 1e4, frequencies < 1e6, frequencies < 1e8],
                     [10.0, 0.5, 2.0], 0.1)
    phase = np.where(frequencies < 1e6, phases[0], phases[1])
    gain = size * np.exp(1j * np.radians(phase))
    degrees, crossing = loops.margin(frequencies, gain / (1 + gain))
    assert degrees == pytest.approx(30.0, abs=1e-6)
    assert crossing == pytest.approx(1e8 if phases[1] == -150 else 1e4, rel=0.3)


# -----------------------------------------------------------------------------
# Sweep files
# -----------------------------------------------------------------------------

def test_a_garbled_line_fails():
    with pytest.raises(loops.LoopError, match="line 5: not a number"):
        loops.read_sweep(CASES / "loops_garbled.dat")


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(loops.LoopError, match="missing"):
        loops.read_sweep(tmp_path / "loops_1.dat")


# -----------------------------------------------------------------------------
# Bench around a stand-in block of known loops
# -----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    """The loop testbench netlisted as make does, without the cells below the top."""
    return xschem.netlist(BENCHES / "loops.sch", tmp_path_factory.mktemp("bench"),
                          [ROOT / "schematics"], split=True)


def run_folder(path):
    """A run folder as signoff leaves it, the deck's output in run.log."""
    shutil.copy(path / "ngspice.log", path / "run.log")
    return path


def stand_in_run(bench, folder, gate="xdut.g", a=EASY, c=EASY, line=EASY, nk_pole=3e5,
                 driven_pin=4, unity_code=16, extra=""):
    body = bench.read_text().split("\n", 1)[1]
    assert body.count("set gate = xdut.g") == 1
    body = body.replace("set gate = xdut.g", f"set gate = {gate}")
    stand_in = Template((CASES / "loops_stand_in.spice").read_text()).substitute(
        a_unity=a["unity"], a_pole=a["pole"], c_unity=c["unity"], c_pole=c["pole"],
        gate_unity=line["unity"], gate_pole=line["pole"], nk_pole=nk_pole,
        driven_pin=driven_pin, unity_code=unity_code)
    head, ends = stand_in.rsplit(".ends", 1)
    stand_in = f"{head}{extra}.ends{ends}"
    deck = ("* loop bench on a stand-in block\n.temp 27\n.param vdd=3.3\n"
            f"{stand_in}\n" + body.replace("$ROOT", str(ROOT)))
    run_ngspice(deck, folder, "ngspice.log")
    return run_folder(folder)


def printed(capsys, folder):
    status = loops.main(["loops.py", str(folder)])
    out = capsys.readouterr()
    if status:
        return status, out.err
    return status, {name: float(value) for name, value in
                    re.findall(r"^(\w+) = (\S+)$", out.out, re.MULTILINE)}


@pytest.mark.xschem
@pytest.mark.ngspice
def test_bench_reads_the_stand_in_loops(bench, tmp_path, capsys):
    status, found = printed(capsys, stand_in_run(bench, tmp_path, c=two_pole(50),
                                                 line=two_pole(60)))
    assert status == 0, found
    assert found["margin_a_deg"] == pytest.approx(65.5, abs=0.2)
    assert found["margin_c_deg"] == pytest.approx(50.0, abs=0.2)
    assert found["margin_gate_deg"] == pytest.approx(60.0, abs=0.2)
    assert found["margin_deg"] == found["margin_c_deg"]


@pytest.mark.xschem
@pytest.mark.ngspice
def test_bench_on_a_diode_gate_line(bench, tmp_path, capsys):
    # g follows m within 0.1 degrees at the crossing, so the diode's 90 degrees
    status, found = printed(capsys, stand_in_run(bench, tmp_path, gate="xdut.m",
                                                 line={"unity": 1e5, "pole": 1e8}))
    assert status == 0, found
    assert found["margin_gate_deg"] == pytest.approx(90.0, abs=0.2)


@pytest.mark.xschem
@pytest.mark.ngspice
@pytest.mark.parametrize("margin", [45.3, 44.7])
def test_bench_just_either_side_of_45_degrees(bench, tmp_path, capsys, margin):
    status, found = printed(capsys, stand_in_run(bench, tmp_path, a=two_pole(margin)))
    assert status == 0, found
    assert found["margin_deg"] == pytest.approx(margin, abs=0.15)
    assert (found["margin_deg"] >= 45) == (margin > 45)


@pytest.mark.xschem
@pytest.mark.ngspice
@pytest.mark.parametrize("least", ["a", "c", "gate"])
def test_bench_picks_the_least_loop(bench, tmp_path, capsys, least):
    given = {"a": two_pole(55), "c": two_pole(55), "line": two_pole(55)}
    given["line" if least == "gate" else least] = two_pole(40)
    status, found = printed(capsys, stand_in_run(bench, tmp_path, **given))
    assert status == 0, found
    assert found["margin_deg"] == pytest.approx(40.0, abs=0.2)
    assert found[f"margin_{least}_deg"] == found["margin_deg"]


@pytest.mark.xschem
@pytest.mark.ngspice
@pytest.mark.parametrize("order", [(50, 40), (40, 50)])
def test_the_least_sweep_counts_in_either_order(bench, tmp_path, capsys, order):
    # both runs sweep the same points, so each gate line pairs with the sweep
    # from the I_A pin that came last before it
    runs = [stand_in_run(bench, tmp_path / f"run{index}", a=two_pole(margin), c=two_pole(margin),
                         line=two_pole(margin))
            for index, margin in enumerate(order)]
    joined = tmp_path / "joined"
    joined.mkdir()
    log, count = [], 0
    for run in runs:
        for index, loop, currents in loops.sweeps(run):
            count += 1
            shutil.copy(run / f"loops_{index}.dat", joined / f"loops_{count}.dat")
            log.append(f"loops sweep {count} {loop} {' '.join(currents)}")
    (joined / "run.log").write_text("\n".join(log) + "\n")
    status, found = printed(capsys, joined)
    assert status == 0, found
    assert found["margin_a_deg"] == pytest.approx(40.0, abs=0.2)
    assert found["margin_c_deg"] == pytest.approx(40.0, abs=0.2)
    assert found["margin_gate_deg"] == pytest.approx(40.0, abs=0.2)


@pytest.mark.xschem
@pytest.mark.ngspice
@pytest.mark.parametrize("loop", ["c", "line"])
@pytest.mark.parametrize("unity, passes", [(1.2e3, True), (0.8e3, False)])
def test_a_sweep_that_starts_too_near_the_crossing_fails(bench, tmp_path, capsys, loop, unity,
                                                          passes):
    # 1 - T at 10 Hz is about 10 Hz over the unity frequency, 0.83 % and 1.25 %
    status, found = printed(capsys, stand_in_run(bench, tmp_path,
                                                 **{loop: {"unity": unity, "pole": 1e6}}))
    assert (status == 0) == passes, found
    if not passes:
        assert "lowest frequency" in found


@pytest.mark.xschem
@pytest.mark.ngspice
@pytest.mark.parametrize("code", [0, 15, 16])
def test_the_gate_line_is_read_at_any_code(bench, tmp_path, capsys, code):
    # code 0 sets no trim bit, and the gate line is swept all the same
    folder = stand_in_run(bench, tmp_path, line=two_pole(60), unity_code=code)
    assert calibrated_code(folder) == code
    status, found = printed(capsys, folder)
    assert status == 0, found
    assert found["margin_gate_deg"] == pytest.approx(60.0, abs=0.2)


@pytest.mark.xschem
@pytest.mark.ngspice
def test_trim_lines_that_reach_m_leave_the_gate_line_alone(bench, tmp_path, capsys):
    leak = (CASES / "loops_trim_leak.spice").read_text()
    status, found = printed(capsys, stand_in_run(bench, tmp_path, line=two_pole(60),
                                                 unity_code=14, extra=leak))
    assert status == 0, found
    assert found["margin_gate_deg"] == pytest.approx(60.0, abs=0.2)


@pytest.mark.xschem
@pytest.mark.ngspice
def test_a_loop_past_the_band_fails(bench, tmp_path, capsys):
    status, found = printed(capsys, stand_in_run(bench, tmp_path,
                                                 c={"unity": 5e9, "pole": 5e10}))
    assert status == 1
    assert "never falls" in found


@pytest.mark.xschem
@pytest.mark.ngspice
def test_a_missing_or_garbled_sweep_fails(bench, tmp_path, capsys):
    folder = stand_in_run(bench, tmp_path)
    assert printed(capsys, folder)[0] == 0

    sweep = folder / "loops_2.dat"
    lines = sweep.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    sweep.write_text("\n".join(lines) + "\n")
    status, error = printed(capsys, folder)
    assert status == 1 and "line 6: not a number" in error

    sweep.write_text("\n".join(lines[:2]) + "\n")
    status, error = printed(capsys, folder)
    assert status == 1 and "1 blocks" in error

    sweep.unlink()
    status, error = printed(capsys, folder)
    assert status == 1 and "loops_2.dat: missing" in error

    log = folder / "run.log"
    log.write_text(re.sub(r"^loops sweep .*$", "", log.read_text(), flags=re.MULTILINE))
    status, error = printed(capsys, folder)
    assert status == 1 and "announced no sweep" in error


@pytest.mark.xschem
@pytest.mark.ngspice
def test_a_gate_line_sweep_without_its_partner_fails(bench, tmp_path, capsys):
    folder = stand_in_run(bench, tmp_path)
    found = loops.sweeps(folder)
    index, loop, currents = next(sweep for sweep in found if sweep[1] == "g")
    line, trim = folder / f"loops_{index - 1}.dat", folder / f"loops_{index}.dat"
    assert found[index - 2] == (index - 1, "a", currents)
    text = trim.read_text()

    trim.write_text(line.read_text())
    status, error = printed(capsys, folder)
    assert status == 1 and f"loops_{index}.dat: 2 blocks, expected the sweep alone" in error

    rows = text.splitlines()
    trim.write_text("\n".join(rows[:1] + rows[2:]) + "\n")
    status, error = printed(capsys, folder)
    assert status == 1 and "frequencies differ" in error

    # the drive at g swapped in ahead of the drive at m
    trim.write_text(line.read_text())
    line.write_text(text)
    log = folder / "run.log"
    points = " ".join(currents)
    swapped = {f"loops sweep {index - 1} a {points}": f"loops sweep {index - 1} g {points}",
               f"loops sweep {index} g {points}": f"loops sweep {index} a {points}"}
    log.write_text("\n".join(swapped.get(row, row) for row in log.read_text().splitlines()))
    status, error = printed(capsys, folder)
    assert status == 1 and f"loops_{index - 1}.dat: no sweep from the I_A pin" in error


# -----------------------------------------------------------------------------
# Bench on the block against broken loops
# -----------------------------------------------------------------------------

# Loop A where the grid survey found its least margin, at the process and
# temperature where the follower loops have the least. The output is 500 nA
# there, so the bench sweeps the gate line at this point too.
POINT     = ("500n", "20n", "20n")
CORNER    = ("ff", -40)

# The closed loop read 0.4 degrees below to 2.7 degrees above the broken one
# at this point, with tt at 27 C, ss at -40 C and ff at -40 C and 85 C (0.1
# degrees below here).
# The break takes FA's gate off the pin, and the closed loop counts MA's drain
# current as g_m v(a) without its gate-drain capacitance. A pin capacitance
# off by a factor of 2 moves a loop of 45 degrees by about 18 degrees.
TOLERANCE = 5.0           # degrees

# The bench read the gate line 0.1 to 0.7 degrees above a double injection at
# MNB1's gate, at 500, 20 and 20 nA on the five corners of the specification,
# on the schematic with the drawn wiring lumped and on the extracted block.
GATE_TOLERANCE = 1.0       # degrees


@pytest.fixture(scope="module")
def muldiv_netlist(tmp_path_factory):
    """The block's schematic with the drawn cells' wiring, as make writes it."""
    folder = tmp_path_factory.mktemp("schematics")
    schematic.write(folder, block_design(), ROOT / "params" / "wiring.toml")
    return xschem.netlist(folder / "muldiv.sch", tmp_path_factory.mktemp("netlist"),
                          [folder], lvs=True)


@pytest.fixture(scope="module")
def block_folder(bench, muldiv_netlist, tmp_path_factory):
    """The bench on the block at CORNER, its grid narrowed to POINT."""
    body = bench.read_text().split("\n", 1)[1]
    grid = "20n 50n 100n 200n 500n"
    for current, name in zip(POINT, "abc"):
        assert body.count(f"foreach {name} {grid}") == 1
        body = body.replace(f"foreach {name} {grid}", f"foreach {name} {current}")
    process, temp = CORNER
    deck = (f"* loop bench on the block\n.lib {kit.combined_models()} {process}\n"
            f".temp {temp}\n.param vdd=3.3\n.include {muldiv_netlist}\n"
            + body.replace("$ROOT", str(ROOT)))
    folder = tmp_path_factory.mktemp("block")
    run_ngspice(deck, folder, "ngspice.log")
    return run_folder(folder)


def calibrated_code(folder):
    return int(re.search(r"^code = (\d+)$", (folder / "run.log").read_text(),
                         re.MULTILINE).group(1))


def trim_values(code):
    return {f"trim{index}": 3.3 * bit for index, bit in enumerate(bits(code))}


@pytest.mark.xschem
@pytest.mark.ngspice
def test_closed_loop_margin_against_a_broken_loop(block_folder, muldiv_netlist, tmp_path):
    assert loops.sweeps(block_folder) == [(1, "a", POINT), (2, "g", POINT)]
    from_bench, _ = loops.margin(*loops.follower_loop(block_folder / "loops_1.dat",
                                                      loops.LOOP_A))

    # FA's gate hangs on its pin through 1 GH, which holds the bias, and an AC
    # source drives it through 1 F, which breaks the loop above a few hertz
    text = muldiv_netlist.read_text()
    follower = re.search(r"^XMFA VDD I_A a a .*$", text, re.MULTILINE)
    assert follower, "the follower of the I_A pin is not in the netlist"
    broken = tmp_path / "broken.spice"
    broken.write_text(text.replace(
        follower.group(0), follower.group(0).replace(" I_A ", " gbrk ", 1)
        + "\nLBRK I_A gbrk 1e9\nCBRK gbrk inj 1\nVINJ inj 0 dc 0 ac 1"))
    process, temp = CORNER
    deck = Template((CASES / "loops_broken.spice").read_text()).substitute(
        models=kit.combined_models(), process=process, temp=temp, netlist=broken,
        i_a=POINT[0], i_b=POINT[1], i_c=POINT[2], **trim_values(calibrated_code(block_folder)))
    log = run_ngspice(deck, tmp_path, "ngspice.log").read_text()
    found = re.findall(r"^margin = (\S+)$", log, re.MULTILINE)
    assert len(found) == 1, "the broken loop printed no margin"
    assert from_bench == pytest.approx(float(found[0]), abs=TOLERANCE)


@pytest.fixture(scope="module")
def gate_references(block_folder, muldiv_netlist, tmp_path_factory):
    """Margins of the gate line broken at MNB1's gate: (double injection, voltage drive).

    The double injection (Middlebrook) keeps MNB1's gate on m. From its
    voltage run T_v = -v(m)/v(gate) and its current run T_i, the current into
    m over the current into the gate, L = (T_v T_i - 1) / (T_v + T_i + 2).
    A gate driven from an ideal source instead, with m unloaded, reads
    T_v - (T_v + 1) / (T_i + 1).
    """
    text = muldiv_netlist.read_text()
    header = re.search(r"^\.subckt muldiv .*$", text, re.MULTILINE)
    pair = re.search(r"^XMNB1 x m tl tl .*$", text, re.MULTILINE)
    assert header and pair, "the block or the buffer's input device is not in the netlist"
    folder = tmp_path_factory.mktemp("gate")
    broken = folder / "broken.spice"
    broken.write_text(text.replace(header.group(0), header.group(0) + " m gate")
                          .replace(pair.group(0), pair.group(0).replace(" m ", " gate ", 1)))
    process, temp = CORNER
    deck = Template((CASES / "loops_gate_broken.spice").read_text()).substitute(
        models=kit.combined_models(), process=process, temp=temp, netlist=broken,
        i_a=POINT[0], i_b=POINT[1], i_c=POINT[2], **trim_values(calibrated_code(block_folder)))
    run_ngspice(deck, folder, "gate_current.dat")

    _, frequencies, voltage = loops.read_sweep(folder / "gate_voltage.dat", dc_row=False)
    _, _, current = loops.read_sweep(folder / "gate_current.dat", dc_row=False)
    by_voltage = -voltage["v(m)"] / voltage["v(gate)"]
    by_current = current["i(vz)"] / (1 - current["i(vz)"])
    double = (by_voltage * by_current - 1) / (by_voltage + by_current + 2)
    driven = by_voltage - (by_voltage + 1) / (by_current + 1)
    return tuple(loops.margin(frequencies, gain / (1 + gain))[0] for gain in (double, driven))


@pytest.mark.xschem
@pytest.mark.ngspice
def test_gate_line_of_the_block_against_a_double_injection(block_folder, gate_references):
    degrees, _ = loops.margin(*loops.gate_loop(block_folder / "loops_1.dat",
                                               block_folder / "loops_2.dat"))
    assert degrees == pytest.approx(gate_references[0], abs=GATE_TOLERANCE)


# A gate driven from an ideal source leaves MNB1's gate admittance off m. At
# the crossing that admittance is comparable to m's own, so the break reads
# the margin 5.1 to 6.4 degrees above the double injection on the corners
# listed for loop A.
@pytest.mark.xschem
@pytest.mark.ngspice
@pytest.mark.xfail(reason="a gate driven from an ideal source reads 4 to 7 degrees above the "
                          "double injection, about the 5-degree tolerance", strict=False)
def test_gate_line_of_the_block_against_a_broken_loop(block_folder, gate_references):
    degrees, _ = loops.margin(*loops.gate_loop(block_folder / "loops_1.dat",
                                               block_folder / "loops_2.dat"))
    assert degrees == pytest.approx(gate_references[1], abs=TOLERANCE)


# -----------------------------------------------------------------------------
# Gate line of the extracted block
# -----------------------------------------------------------------------------

# Sweeps of the block extracted by Magic, at tt, at 500, 20 and 20 nA and code
# 14. The drive at m is shared, and g was driven once from TRIM[1] and once
# from the bench's current source. A double injection at MNB1's gate in the
# same netlist read 35.99 degrees there.
EXTRACTED_GATE = 35.99    # degrees


def test_a_drive_at_g_that_reaches_m_fails_on_the_extracted_block():
    with pytest.raises(loops.LoopError, match=r"lowest frequency lies 0\.6\d* from 1"):
        loops.gate_loop(CASES / "loops_extracted_line.dat", CASES / "loops_extracted_trim.dat")


def test_the_current_drive_at_g_reads_the_extracted_block():
    degrees, _ = loops.margin(*loops.gate_loop(CASES / "loops_extracted_line.dat",
                                               CASES / "loops_extracted_gate.dat"))
    assert degrees == pytest.approx(EXTRACTED_GATE, abs=GATE_TOLERANCE)
