# -----------------------------------------------------------------------------
# test_wiring.py   Lumped wiring of the drawn cells
# -----------------------------------------------------------------------------

import os
import stat

import klayout.db as db
import pytest

from ensemble_loops.flow import kit
from ensemble_loops.muldiv import wiring
from ensemble_loops.muldiv.wiring import (WiringError, cell_wiring, extract, farads, fold, lumped,
                                          main, name_nets, net_totals, read_netlist, sum_pairs,
                                          wiring_text)
from ensemble_loops.primitives.trim_dac import TrimDac

PFET = "sky130_fd_pr__pfet_g5v0d10v5"
NFET = "sky130_fd_pr__nfet_g5v0d10v5"


def sample(cases):
    extracted = read_netlist((cases / "wiring_extracted.spice").read_text(), "extracted")
    library = read_netlist((cases / "wiring_library.spice").read_text(), "library")
    return extracted, library


# -----------------------------------------------------------------------------
# Reading netlists
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("text, value", [
    ("0.78117p", 0.78117e-12), ("2.5f", 2.5e-15), ("400a", 0.4e-15),
    ("1.5e-15", 1.5e-15), ("0", 0.0), ("3F", 3e-15),
])
def test_values_with_their_units(text, value):
    assert farads(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "2.5x", "-1f", "f", "1.2.3f"])
def test_bad_value_fails(text):
    with pytest.raises(ValueError):
        farads(text)


def test_extracted_sample(cases):
    extracted, library = sample(cases)
    assert len(extracted["devices"]) == 6
    assert extracted["devices"][1] == (PFET, ("VDD", "a_10_20#", "OUT", "VDD"))
    values = {(a, b): value for a, b, value in extracted["capacitors"]}
    assert values[("VDD", "VSS")] == pytest.approx(12.5e-15)
    assert values[("IN", "a_10_20#")] == pytest.approx(0.4e-15)
    assert values[("w_90_90#", "VSS")] == pytest.approx(0.6e-15)
    assert len(values) == 9

    assert library["ports"] == ["VDD", "VSS", "IN", "OUT", "EN"]
    assert library["header"][0].startswith("wiring_cell: a diode-connected pfet")
    assert len(library["devices"]) == 6


def test_garbled_netlist_fails(cases):
    text = (cases / "wiring_garbled.spice").read_text()
    with pytest.raises(WiringError, match=r"garbled, line 4: .*capacitance"):
        read_netlist(text, "garbled")
    for line in ["R0 A B 100", "C1 A 2f", "X1 A B", ".subckt lonely"]:
        with pytest.raises(WiringError, match="line 1"):
            read_netlist(line, "one line")


# -----------------------------------------------------------------------------
# Net names and sums
# -----------------------------------------------------------------------------

def test_internal_nets_named(cases):
    extracted, library = sample(cases)
    names = name_nets(extracted["devices"], library["devices"], library["ports"])
    assert names["a_10_20#"] == "MID"
    assert names["m1_40_8#"] == "ENB"
    assert "w_90_90#" not in names


def test_sample_sums(cases):
    extracted, library = sample(cases)
    names = name_nets(extracted["devices"], library["devices"], library["ports"])
    pairs, other = sum_pairs(extracted["capacitors"], names)
    assert other == pytest.approx(0.85)
    assert pairs == pytest.approx({("MID", "VDD"): 2.5, ("MID", "OUT"): 0.75, ("VDD", "VSS"): 12.5,
                                   ("IN", "MID"): 0.4, ("EN", "ENB"): 1.5, ("EN", "VDD"): 1.25,
                                   ("VSS", "other"): 0.6, ("OUT", "other"): 0.25})

    # by hand: MID keeps 3.65 fF in one pair, and OUT has no pair of 1 fF to take its own
    folded = fold(pairs)
    assert folded == pytest.approx({("MID", "VDD"): 3.65, ("VDD", "VSS"): 13.1, ("EN", "ENB"): 1.5,
                                    ("EN", "VDD"): 1.25, ("OUT", "other"): 0.25})
    assert net_totals(pairs)["MID"] == pytest.approx(net_totals(folded)["MID"])


def test_symmetric_nets_stay_unnamed():
    # two equal inverters on one input: nothing tells their outputs apart
    library = [(NFET, ("X1", "IN", "VSS", "VSS")), (NFET, ("X2", "IN", "VSS", "VSS"))]
    extracted = [(NFET, ("a_1_1#", "IN", "VSS", "VSS")), (NFET, ("a_2_2#", "IN", "VSS", "VSS"))]
    assert name_nets(extracted, library, ["IN", "VSS"]) == {"IN": "IN", "VSS": "VSS"}


# -----------------------------------------------------------------------------
# Folding
# -----------------------------------------------------------------------------

def small_pair(big_x, big_y):
    return {("X", "VDD"): big_x, ("Y", "VDD"): big_y, ("X", "Y"): 0.4}


@pytest.mark.parametrize("big_x, big_y, target", [
    (19.6, 4.6, ("VDD", "X")),
    (4.6, 19.6, ("VDD", "Y")),
])
def test_small_pair_goes_to_the_larger_net(big_x, big_y, target):
    pairs = small_pair(big_x, big_y)
    reversed_order = {(b, a): value for (a, b), value in reversed(list(pairs.items()))}
    for given in (pairs, reversed_order):
        folded = fold(given)
        assert ("X", "Y") not in folded
        assert folded[target] == pytest.approx(pairs[target[::-1]] + 0.4)
        keeper = target[1]
        assert net_totals(folded)[keeper] == pytest.approx(net_totals(fold(pairs))[keeper])
        assert net_totals(folded)[keeper] == pytest.approx(net_totals(pairs)[keeper])
        assert sum(folded.values()) == pytest.approx(sum(pairs.values()))


@pytest.mark.parametrize("first, second, target", [
    (12.0, 7.0, ("Q", "X")),
    (7.0, 12.0, ("VDD", "X")),
])
def test_small_pair_goes_to_the_largest_pair(first, second, target):
    pairs = {("X", "Q"): first, ("X", "VDD"): second, ("X", "Y"): 0.5, ("Y", "VSS"): 2.0}
    for given in (pairs, dict(reversed(list(pairs.items())))):
        folded = fold(given)
        assert folded[target] == pytest.approx(max(first, second) + 0.5)
        assert net_totals(folded)["X"] == pytest.approx(first + second + 0.5)


def test_threshold_edge():
    pairs = {("A", "B"): 1.0, ("A", "C"): 0.999, ("A", "D"): 5.0, ("B", "D"): 3.0}
    folded = fold(pairs, threshold=1.0)
    assert folded[("A", "B")] == 1.0
    assert ("A", "C") not in folded
    assert folded[("A", "D")] == pytest.approx(5.999)


# -----------------------------------------------------------------------------
# Wiring file
# -----------------------------------------------------------------------------

def result(pairs, other=0.0):
    return {"pairs": fold(pairs), "totals": net_totals(pairs), "other": other,
            "ports": ["VDD", "X", "Y"], "header": ["cell: one small pair"]}


def test_file_round_trip(tmp_path):
    path = tmp_path / "wiring.toml"
    text = wiring_text({"cell": result(small_pair(19.6, 4.6))}, "python3 -m test", "2000-01-01")
    assert text.startswith("# ---")
    assert "# Generated by python3 -m test" in text.splitlines()[3]
    path.write_text(text)
    found = {(a, b): value for a, b, value in lumped("cell", path)}
    assert found == pytest.approx({("VDD", "X"): 20.0e-15, ("VDD", "Y"): 4.6e-15})


def test_missing_file_fails(tmp_path):
    with pytest.raises(WiringError, match="not found: .*absent.toml"):
        lumped("trim_dac", tmp_path / "absent.toml")


@pytest.mark.parametrize("case, cell, message", [
    ("wiring_garbled.toml",    "trim_dac", "wiring_garbled.toml: cell trim_dac cannot be read"),
    ("wiring_unbalanced.toml", "trim_dac", "wiring_unbalanced.toml: the pairs .* do not add up"),
    ("wiring_unbalanced.toml", "nokit",    "wiring_unbalanced.toml: no 'nokit'"),
])
def test_bad_file_fails(cases, case, cell, message):
    with pytest.raises(WiringError, match=message):
        lumped(cell, cases / case)


def test_block_cells_listed_once():
    assert {"translinear_quad", "trim_dac"} <= set(wiring.drawn_cells())


# -----------------------------------------------------------------------------
# Extraction failures
# -----------------------------------------------------------------------------

def fake_build(folder, cases):
    """A build folder holding a one-box GDS and the sample's library netlist."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("wiring_cell")
    cell.shapes(layout.layer(*kit.MET3)).insert(db.Box(0, 0, 10000, 400))
    (folder / "gds").mkdir(parents=True)
    (folder / "spice").mkdir()
    layout.write(str(folder / "gds" / "wiring_cell.gds"))
    (folder / "spice" / "wiring_cell.spice").write_text((cases / "wiring_library.spice").read_text())
    return folder


def fake_magic(folder, monkeypatch, body):
    path = folder / "magic"
    path.write_text("#!/bin/sh\n" + body + "\n")
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


def test_missing_gds_fails(tmp_path, cases):
    build = fake_build(tmp_path / "build", cases)
    (build / "gds" / "wiring_cell.gds").unlink()
    with pytest.raises(WiringError, match="wiring_cell: GDS not found"):
        cell_wiring("wiring_cell", build)


def test_garbled_gds_fails(tmp_path, cases):
    build = fake_build(tmp_path / "build", cases)
    (build / "gds" / "wiring_cell.gds").write_bytes(b"not a stream file")
    with pytest.raises(WiringError, match="wiring_cell: GDS cannot be read"):
        cell_wiring("wiring_cell", build)


def test_magic_crash_fails(tmp_path, cases, monkeypatch):
    build = fake_build(tmp_path / "build", cases)
    fake_magic(tmp_path, monkeypatch, "echo segmentation fault >&2; exit 139")
    with pytest.raises(WiringError, match="wiring_cell: Magic extraction failed: segmentation"):
        cell_wiring("wiring_cell", build)


def test_no_capacitor_fails(tmp_path, cases, monkeypatch):
    build = fake_build(tmp_path / "build", cases)
    fake_magic(tmp_path, monkeypatch, "grep -v '^C' " + str(cases / "wiring_extracted.spice") +
               " > wiring_cell.wiring.spice; echo 'C9 VDD VSS 0' >> wiring_cell.wiring.spice")
    with pytest.raises(WiringError, match="wiring_cell: the extraction holds no capacitor"):
        cell_wiring("wiring_cell", build)


def test_garbled_extraction_fails(tmp_path, cases, monkeypatch):
    build = fake_build(tmp_path / "build", cases)
    fake_magic(tmp_path, monkeypatch, f"cp {cases / 'wiring_garbled.spice'} wiring_cell.wiring.spice")
    with pytest.raises(WiringError, match=r"wiring_cell: .*wiring_cell.wiring.spice, line 4"):
        cell_wiring("wiring_cell", build)


def test_unlabelled_port_fails(tmp_path, cases, monkeypatch):
    # a port the netlist has gained and the drawn cell has not
    build = fake_build(tmp_path / "build", cases)
    library = build / "spice" / "wiring_cell.spice"
    library.write_text(library.read_text().replace("IN OUT EN", "IN OUT EN M"))
    fake_magic(tmp_path, monkeypatch, f"cp {cases / 'wiring_extracted.spice'} wiring_cell.wiring.spice")
    with pytest.raises(WiringError, match="wiring_cell: port M of .* not found in the extraction"):
        cell_wiring("wiring_cell", build)


def test_sample_through_the_command_path(tmp_path, cases, monkeypatch):
    build = fake_build(tmp_path / "build", cases)
    fake_magic(tmp_path, monkeypatch, f"cp {cases / 'wiring_extracted.spice'} wiring_cell.wiring.spice")
    found = cell_wiring("wiring_cell", build)
    assert found["other"] == pytest.approx(0.85)
    assert found["totals"]["MID"] == pytest.approx(3.65)
    assert found["ports"] == ["VDD", "VSS", "IN", "OUT", "EN"]


def test_command_names_the_failing_cell(tmp_path, capsys):
    out = tmp_path / "wiring.toml"
    assert main(["--out", str(out), "--build", str(tmp_path)]) == 1
    assert not out.exists()
    assert capsys.readouterr().err.startswith(f"{wiring.drawn_cells()[0]}: ")


# -----------------------------------------------------------------------------
# Real extraction against the kit's values
# -----------------------------------------------------------------------------

def tech_value(keyword, layer):
    """First value of a parasitic rule in the extract section of the kit's Magic tech file."""
    tech = kit.pdk_root() / kit.pdk_name() / "libs.tech" / "magic" / f"{kit.pdk_name()}.tech"
    inside = False
    for line in tech.read_text().splitlines():
        fields = line.split()
        if fields[:1] == ["extract"]:
            inside = True
        elif inside and fields[:3] == [keyword, layer, "metal3"]:
            return float(fields[3])
    raise AssertionError(f"no {keyword} {layer} in the extract section of {tech}")


@pytest.mark.magic
def test_small_dac_against_hand(tmp_path, cases):
    TrimDac.from_file(cases / "dac_small.toml").build(tmp_path, name="trim_dac_small")
    found = cell_wiring("trim_dac_small", tmp_path)
    assert found["other"] == 0.0
    assert {"G", "Q", "VDD", "VSS", "GS0", "GS3", "TB0"} <= set(found["totals"])
    assert sum(found["pairs"].values()) == pytest.approx(sum(found["totals"].values()) / 2)
    assert min(found["pairs"].values()) >= wiring.THRESHOLD

    # the longest metal 3 line of the drawing, extracted alone over the substrate
    layout = db.Layout()
    layout.read(str(tmp_path / "gds" / "trim_dac_small.gds"))
    top = layout.top_cell()
    line = max((shape.bbox() for shape in top.shapes(layout.find_layer(*kit.MET3)).each()),
               key=lambda box: box.width())
    wire = db.Layout()
    wire.dbu = layout.dbu
    cell = wire.create_cell("wire")
    cell.shapes(wire.layer(*kit.MET3)).insert(line)
    cell.shapes(wire.layer(*kit.LABEL[kit.MET3])).insert(db.Text("W", db.Trans(line.center())))
    wire.write(str(tmp_path / "wire.gds"))
    spice = extract(tmp_path / "wire.gds", "wire", tmp_path / "wire")
    extracted = read_netlist(spice.read_text(), spice)
    femto = sum(value for a, b, value in extracted["capacitors"] if "W" in (a, b)) / 1e-15

    length, width = line.width() * layout.dbu, line.height() * layout.dbu
    assert length > 40 and width == pytest.approx(0.4)
    area = tech_value("defaultareacap", "allm3")          # aF/um2
    fringe = tech_value("defaultperimeter", "allm3")      # aF/um
    hand = (length * width * area + 2 * (length + width) * fringe) / 1000
    assert femto == pytest.approx(hand, rel=0.3)
