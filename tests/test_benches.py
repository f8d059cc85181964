# -----------------------------------------------------------------------------
# test_benches.py   Figures and failures of the block's benches
# -----------------------------------------------------------------------------

import re
from pathlib import Path
from string import Template

import pytest

from ensemble_loops.flow import kit, xschem
from ensemble_loops.flow.spice_run import SizingError, run_ngspice
from ensemble_loops.muldiv.calibration import BASE, BITS, CODES, MID_CODE, bits, step_error

ROOT    = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CASES   = ROOT / "tests" / "cases"


@pytest.fixture(scope="module")
def decks(tmp_path_factory):
    """Every testbench netlisted as make does, without the cells below the top."""
    out = tmp_path_factory.mktemp("benches")
    return {bench: xschem.netlist(BENCHES / f"{bench}.sch", out, [ROOT / "schematics"],
                                  split=True)
            for bench in ("calibration", "transfer", "supply", "step", "wide")}


def deck(decks, bench, gain=1.0, pin=0.7, stand_in="fake_muldiv.spice", **fill):
    """A bench around the stand-in block, with what signoff would supply at tt."""
    body = decks[bench].read_text().split("\n", 1)[1]
    fake = Template((CASES / stand_in).read_text()).substitute(gain=gain, pin=pin, **fill)
    return (f"* {bench} bench on a stand-in block\n.lib {kit.combined_models()} tt\n"
            f".temp 27\n.param vdd=3.3\n{fake}\n" + body.replace("$ROOT", str(ROOT)))


def figures(decks, tmp_path, bench, **stand_in):
    log = run_ngspice(deck(decks, bench, **stand_in), tmp_path, "ngspice.log").read_text()
    return {name: float(value)
            for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)$", log, re.MULTILINE)}


# -----------------------------------------------------------------------------
# Netlisted decks
# -----------------------------------------------------------------------------

@pytest.mark.xschem
def test_decks_leave_the_cells_to_signoff(decks):
    # a copy of a cell below muldiv would shadow the extracted one
    for bench, path in decks.items():
        text = path.read_text()
        assert not re.search(r"^\.subckt", text, re.MULTILINE | re.IGNORECASE), bench
        assert re.search(r"^xdut in_a in_b in_c out t0 t1 t2 t3 t4 vdd 0 muldiv$", text,
                         re.MULTILINE), bench
        assert re.search(r"^\.end$", text, re.MULTILINE), bench


# -----------------------------------------------------------------------------
# Step bench: settle_us only with a live output
# -----------------------------------------------------------------------------

@pytest.mark.xschem
@pytest.mark.ngspice
def test_step_of_an_ideal_block(decks, tmp_path):
    found = figures(decks, tmp_path, "step")
    assert found["before"] == pytest.approx(100e-9, rel=1e-3)
    assert found["after"] == pytest.approx(200e-9, rel=1e-3)
    # the quad-size diode and 1 pF alone, about 4.6 tau at 200 nA
    assert 1.0 < found["settle_us"] < 5.0


@pytest.mark.xschem
@pytest.mark.ngspice
def test_step_of_a_dead_output_fails(decks, tmp_path):
    # the trim clamps at code 31 and leaves the output near 5 nA
    with pytest.raises(SizingError):
        figures(decks, tmp_path, "step", gain=0.05)


@pytest.mark.xschem
@pytest.mark.ngspice
def test_step_just_inside_and_past_the_window(decks, tmp_path):
    # the stand-in ignores the trim, so its gain reaches the load unchanged
    figures(decks, tmp_path / "inside", "step", gain=0.951)
    with pytest.raises(SizingError):
        figures(decks, tmp_path / "past", "step", gain=0.949)


# -----------------------------------------------------------------------------
# Transfer bench: an input pin above 1.6 V fails it
# -----------------------------------------------------------------------------

@pytest.mark.xschem
@pytest.mark.ngspice
def test_transfer_of_an_ideal_block(decks, tmp_path):
    found = figures(decks, tmp_path, "transfer", pin=1.599)
    assert found["error_pct"] == pytest.approx(0.0, abs=1e-6)
    assert found["pin_max"] == pytest.approx(1.599, abs=1e-6)


@pytest.mark.xschem
@pytest.mark.ngspice
def test_transfer_pin_just_past_1v6_fails(decks, tmp_path):
    with pytest.raises(SizingError):
        figures(decks, tmp_path, "transfer", pin=1.601)


@pytest.mark.xschem
@pytest.mark.ngspice
def test_transfer_reads_a_gain_error(decks, tmp_path):
    found = figures(decks, tmp_path, "transfer", gain=1.02)
    assert found["error_pct"] == pytest.approx(2.0, abs=1e-4)


@pytest.mark.xschem
@pytest.mark.ngspice
def test_supply_and_line_of_an_ideal_block(decks, tmp_path):
    found = figures(decks, tmp_path, "supply")
    # the stand-in draws I_OUT from VDD, at most 500 nA over the grid
    assert found["idd_ua"] == pytest.approx(0.5, rel=1e-3)
    assert found["line_pct"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.xschem
@pytest.mark.ngspice
def test_calibration_of_an_ideal_block(decks, tmp_path):
    found = figures(decks, tmp_path, "calibration", gain=1.0)
    assert found["code"] == 16
    assert found["gain_error_pct"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.xschem
@pytest.mark.ngspice
@pytest.mark.parametrize("scale", [0.95, 1.05])
def test_calibration_recovers_a_scaled_i_c(decks, tmp_path, scale, monkeypatch):
    # as the row trim_recovery sets it; the untrimmed gain reads 1 / scale
    text = decks["calibration"].read_text()
    assert text.count(" ic_scale=1 ") == 1
    scaled = tmp_path / "calibration.spice"
    scaled.write_text(text.replace(" ic_scale=1 ", f" ic_scale={scale} "))
    monkeypatch.setitem(decks, "calibration", scaled)
    found = figures(decks, tmp_path, "calibration", gain=1.0,
                    stand_in="fake_muldiv_trimmed.spice")
    assert found["gain_untrimmed"] == pytest.approx(1 / scale, rel=1e-4)
    assert found["code"] == (9 if scale < 1 else 23)
    assert found["recovery_pct"] == found["gain_error_pct"]
    assert found["recovery_pct"] < 0.4


# -----------------------------------------------------------------------------
# Calibration bench: code sweep of the row trim_step
# -----------------------------------------------------------------------------

EXACT = BITS
SWAPPED_MSB = (16, 2, 4, 8, 1)          # TRIM[4] and TRIM[0] swapped
LOW_STRONG = (1.3, 2, 4, 8, 16)         # worst at code 1, falling after it
LOW_WEAK = (0.9, 1.8, 3.6, 7.2, 16)     # worst at code 15, rising up to it


def sweep(decks, tmp_path, monkeypatch, units, base=BASE, swept=True):
    """Figures of the calibration bench on a stand-in of planted segment units."""
    text = decks["calibration"].read_text()
    if swept:
        # as signoff applies the row's at, a .param after the deck's own
        text, count = re.subn(r"^\.end$", ".param trim_sweep=1\n.end", text, flags=re.MULTILINE)
        assert count == 1
    folder = tmp_path / "deck"
    folder.mkdir()
    (folder / "calibration.spice").write_text(text)
    monkeypatch.setitem(decks, "calibration", folder / "calibration.spice")
    fill = {f"unit{index}": unit for index, unit in enumerate(units)}
    return figures(decks, tmp_path, "calibration", stand_in="fake_muldiv_segments.spice",
                   base=base, **fill)


def planted(units, base=BASE):
    return {code: (base + sum(unit for unit, on in zip(units, bits(code)) if on))
            / (base + MID_CODE) for code in CODES}


@pytest.mark.xschem
def test_sweep_is_gated_and_takes_the_script_base(decks):
    text = decks["calibration"].read_text()
    assert re.search(r"^\.param trim_sweep=0$", text, re.MULTILINE)
    assert re.search(r"^\.csparam sweep=trim_sweep$", text, re.MULTILINE)
    assert re.search(r"^if sweep > 0$", text, re.MULTILINE)
    assert not re.search(r"^\s*set base\b", text, re.MULTILINE)
    assert "ln(($base + $code_now) / ($base + 16))" in text


@pytest.mark.xschem
@pytest.mark.ngspice
def test_sweep_stays_off_by_default(decks, tmp_path, monkeypatch):
    found = sweep(decks, tmp_path, monkeypatch, EXACT, swept=False)
    assert "gain_error_pct" in found
    assert "trim_step_pct" not in found
    assert "trim_step_code" not in found


@pytest.mark.xschem
@pytest.mark.ngspice
def test_sweep_of_exact_segments(decks, tmp_path, monkeypatch):
    found = sweep(decks, tmp_path, monkeypatch, EXACT)
    assert found["trim_step_pct"] == pytest.approx(0.0, abs=1e-4)


@pytest.mark.xschem
@pytest.mark.ngspice
@pytest.mark.parametrize("units, code", [(SWAPPED_MSB, 1), (LOW_STRONG, 1), (LOW_WEAK, 15)])
def test_sweep_against_python(decks, tmp_path, monkeypatch, units, code):
    # echo keeps six digits of G(16), about 1e-4 % of the figure
    found = sweep(decks, tmp_path, monkeypatch, units)
    figure, worst = step_error(planted(units))
    assert worst == code
    assert found["trim_step_code"] == code
    assert found["trim_step_pct"] == pytest.approx(figure, abs=1e-3)


@pytest.mark.xschem
@pytest.mark.ngspice
def test_sweep_fails_on_a_dead_code(decks, tmp_path, monkeypatch):
    # without a base leg code 16 reads unity and code 0 reads nothing
    with pytest.raises(SizingError):
        sweep(decks, tmp_path, monkeypatch, EXACT, base=0)
