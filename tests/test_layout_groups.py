# -----------------------------------------------------------------------------
# test_layout_groups.py   Device-group cells of the muldiv block
# -----------------------------------------------------------------------------

from dataclasses import replace

import klayout.db as db
import pytest

from ensemble_loops.flow import kit
from ensemble_loops.flow import layout as lay
from ensemble_loops.flow.spice_run import SizingError
from ensemble_loops.muldiv.design import block_design
from ensemble_loops.muldiv.layout import group_rows, groups
from ensemble_loops.muldiv.layout.built import Built, Port
from ensemble_loops.muldiv.sizing import area

NAMES = {"substrate": "substrate_nfets", "bias": "bias_pfets", "stack": "startup_stack",
         "well": "shared_well"}
OUTLINE_LIMIT = 1.0     # um, drawn against predicted


@pytest.fixture(scope="module")
def design():
    return block_design()


@pytest.fixture(scope="module")
def cells(design, tmp_path_factory):
    """Every group drawn once into one layout."""
    layout = lay.new_layout()
    out_dir = tmp_path_factory.mktemp("groups")
    built = {which: build(layout, design, out_dir) for which, build in groups.CELLS.items()}
    return layout, built


def garbled(monkeypatch, design, name, **changes):
    """The schematic's elements with one element's nets or attributes changed.

    The floorplan is taken first, from the true schematic, so that it holds the
    element where the garbled one would move it.
    """
    groups.plan_of(design)
    true_elements = area.elements

    def elements(design):
        found = dict(true_elements(design))
        element, count = found[name]
        nets = dict(element.nets, **changes.get("nets", {}))
        attrs = dict(element.attrs, **changes.get("attrs", {}))
        found[name] = (replace(element, nets=nets, attrs=attrs,
                               kind=changes.get("kind", element.kind)), count)
        return found

    monkeypatch.setattr(area, "elements", elements)


# -----------------------------------------------------------------------------
# Drawn cells
# -----------------------------------------------------------------------------

@pytest.mark.magic
@pytest.mark.parametrize("which", list(NAMES))
def test_cell_and_outline(cells, which):
    layout, built = cells
    cell = built[which]
    assert cell.cell.name == NAMES[which]
    assert cell.cell.layout() is layout
    box = groups.outline_of(cell.cell)
    assert (box.left, box.bottom) == (0, 0)
    assert (box.right, box.top) == (lay.to_dbu(cell.width), lay.to_dbu(cell.height))
    assert cell.cell.bbox() == box      # no wiring past the outline
    assert cell.top_metal == []


@pytest.mark.magic
@pytest.mark.parametrize("which", list(NAMES))
def test_outline_against_floorplan(design, cells, which):
    predicted, rows = groups.predicted(design, which)
    built = cells[1][which]
    dx, dy = built.width - predicted.width, built.height - predicted.height
    print(f"{predicted.name} ({predicted.shape}): drawn {built.width:g} um by "
          f"{built.height:g} um, predicted {predicted.width:g} um by {predicted.height:g} um, "
          f"difference {dx:+.3f} um by {dy:+.3f} um")
    assert max(abs(dx), abs(dy)) <= OUTLINE_LIMIT


@pytest.mark.magic
@pytest.mark.parametrize("which", list(NAMES))
def test_ports_keep_the_contract(cells, which):
    built = cells[1][which]
    assert built.ports
    assert groups.port_problems(built) == []


@pytest.mark.magic
@pytest.mark.parametrize("which", list(NAMES))
def test_port_nets_are_the_device_nets(design, cells, which):
    built = cells[1][which]
    members = groups.members_of(design, which)
    ring = groups.GROUPS[which][3]
    assert groups.nets_of(built) == groups.device_nets(members) | ({ring} if ring else set())
    predicted, _ = groups.predicted(design, which)
    assert groups.nets_of(built) == set(predicted.nets)
    assert set(built.members) == set(predicted.members)


@pytest.mark.magic
def test_one_port_for_each_net(cells):
    for which, built in cells[1].items():
        nets = [port.net for port in built.ports]
        assert len(nets) == len(set(nets)), which


@pytest.mark.magic
def test_rings_on_their_nets(cells):
    # every source ties to its ring, so the ring's net is the source net of each member
    built = cells[1]["stack"]
    assert {"s1", "s7", "st", "VSS"} <= groups.nets_of(built)
    assert "VDD" not in groups.nets_of(built)
    assert "VDD" in groups.nets_of(cells[1]["well"])


@pytest.mark.magic
def test_alone_with_pins(cells, tmp_path):
    built = cells[1]["bias"]
    path = groups.write_alone(built, tmp_path / "bias_pfets.gds")
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cells()
    assert [cell.name for cell in top] == ["bias_pfets"]
    labels = {shape.text.string for shape in
              top[0].shapes(layout.layer(*kit.LABEL[kit.MET2])).each() if shape.is_text()}
    assert labels == groups.nets_of(built)


# -----------------------------------------------------------------------------
# Netlists
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("which, units", [("substrate", 54), ("bias", 7), ("stack", 7),
                                          ("well", 16)])
def test_subckt(design, which, units):
    text = groups.subckt(design, which)
    lines = text.splitlines()
    members = groups.members_of(design, which)
    ring = groups.GROUPS[which][3]
    header = lines[0].split()
    assert header[:2] == [".subckt", NAMES[which]]
    assert set(header[2:]) == groups.device_nets(members) | ({ring} if ring else set())
    assert sum(line.startswith("X") for line in lines) == units
    assert lines[-1] == ".ends"


# -----------------------------------------------------------------------------
# Garbled schematics
# -----------------------------------------------------------------------------

def test_unknown_model_named(design, monkeypatch):
    garbled(monkeypatch, design, "MNS3", attrs={"model": "nfet_01v8"})
    with pytest.raises(lay.LayoutError, match="MNS3.*nfet_01v8"):
        groups.substrate_cell(lay.new_layout(), design, "/nonexistent")


def test_unknown_kind_named(design, monkeypatch):
    garbled(monkeypatch, design, "MPD", kind="jfet")
    with pytest.raises((lay.LayoutError, SizingError), match="MPD"):
        groups.bias_cell(lay.new_layout(), design, "/nonexistent")


def test_missing_terminal_named(design, monkeypatch):
    groups.plan_of(design)
    true_elements = area.elements

    def elements(design):
        found = dict(true_elements(design))
        element, count = found["MNK2"]
        nets = {key: value for key, value in element.nets.items() if key != "G"}
        found["MNK2"] = (replace(element, nets=nets), count)
        return found

    monkeypatch.setattr(area, "elements", elements)
    with pytest.raises(lay.LayoutError, match="MNK2 has no net on G"):
        groups.members_of(design, "well")


def test_body_off_source_refused(design, monkeypatch):
    garbled(monkeypatch, design, "MNK2", nets={"B": "VSS"})
    with pytest.raises(lay.LayoutError, match="MNK2 has its body on VSS, not on its source k1"):
        groups.well_cell(lay.new_layout(), design, "/nonexistent")


def test_source_off_ring_refused(design, monkeypatch):
    garbled(monkeypatch, design, "MNP", nets={"S": "n2", "B": "n2"})
    with pytest.raises(lay.LayoutError, match="MNP: source on n2"):
        groups.substrate_cell(lay.new_layout(), design, "/nonexistent")


def test_unknown_group(design):
    with pytest.raises(lay.LayoutError, match="no device group 'resistor'"):
        groups.predicted(design, "resistor")


# -----------------------------------------------------------------------------
# Port contract, each limit
# -----------------------------------------------------------------------------

def contract_cell(ports, extra=()):
    layout = lay.new_layout()
    cell = layout.create_cell("ports")
    for port in ports:
        lay.rect(cell, kit.MET2, port.x - 0.2, port.y - 0.2, port.x + 0.2, port.y + 0.2)
    for pair, box in extra:
        lay.rect(cell, pair, *box)
    return layout, Built(cell, 10.0, 10.0, list(ports))


@pytest.mark.parametrize("distance, fails", [(0.8, False), (0.795, True)])
def test_port_spacing_limit(distance, fails):
    _, built = contract_cell([Port("A", 1.0, 1.0), Port("B", 1.0 + distance, 1.5)])
    problems = groups.port_problems(built)
    assert bool(problems) == fails
    if fails:
        assert "0.795 um apart" in problems[0]


def test_port_off_grid():
    _, built = contract_cell([Port("A", 1.0025, 1.0)])
    assert any("off the 0.005 um grid" in problem for problem in groups.port_problems(built))


@pytest.mark.parametrize("side, fails", [(0.4, False), (0.39, True)])
def test_port_landing_limit(side, fails):
    layout = lay.new_layout()
    cell = layout.create_cell("landing")
    half = side / 2
    lay.rect(cell, kit.MET2, 1.0 - half, 1.0 - half, 1.0 + half, 1.0 + half)
    problems = groups.port_problems(Built(cell, 2.0, 2.0, [Port("A", 1.0, 1.0)]))
    assert bool(problems) == fails


@pytest.mark.parametrize("pair", [kit.VIA2, kit.MET3, kit.MET4])
def test_block_layers_refused(pair):
    _, built = contract_cell([Port("A", 1.0, 1.0)], [(pair, (3.0, 3.0, 4.0, 4.0))])
    assert any(f"layer {pair[0]}/{pair[1]}" in problem for problem in groups.port_problems(built))


def test_shorted_ports_found():
    _, built = contract_cell([Port("A", 1.0, 1.0), Port("B", 3.0, 1.0)],
                             [(kit.MET2, (1.0, 0.8, 3.0, 1.2))])
    assert any("A, B share one piece" in problem for problem in groups.port_problems(built))


def test_outline_of_empty_cell_refused():
    layout = lay.new_layout()
    with pytest.raises(lay.LayoutError, match="no well, implant or tap"):
        groups.outline_of(layout.create_cell("empty"))


# -----------------------------------------------------------------------------
# Rows and joins
# -----------------------------------------------------------------------------

def test_rows_as_the_floorplan():
    items = [("wide", 10.0, 2.0), ("small", 3.0, 1.0), ("mid", 6.0, 3.0)]
    placed, width, height = group_rows.rows_of(items, 0.3, 2)
    assert dict((key, (x, y)) for key, x, y in placed) == {
        "wide": (0.0, 0.0), "mid": (0.0, 2.3), "small": (6.3, 2.3)}
    assert (width, height) == (10.0, 5.3)


def test_rows_left_empty_refused():
    with pytest.raises(lay.LayoutError, match="fill no 3 rows"):
        group_rows.rows_of([("a", 1.0, 1.0), ("b", 1.0, 1.0)], 0.3, 3)


def test_rows_keep_the_chain():
    items = [(name, 2.0, 1.0) for name in "abcde"]
    placed, _, _ = group_rows.rows_of(items, 0.3, 2, keep_order=True)
    assert [key for key, _, _ in placed] == list("abcde")


def test_join_goes_round_another_net():
    layout = lay.new_layout()
    wiring = group_rows.Wiring(layout.create_cell("join"))
    first = wiring.via("A", 0.0, 0.0)
    second = wiring.via("A", 4.0, 2.0)
    wiring.via("B", 4.0, 0.0)       # blocks the bend through (4, 0)
    wiring.join()
    assert wiring.find(first) == wiring.find(second)
    ports = wiring.ports()
    assert sorted(port.net for port in ports) == ["A", "B"]


def test_join_refuses_a_short():
    layout = lay.new_layout()
    wiring = group_rows.Wiring(layout.create_cell("blocked"))
    first = wiring.via("A", 0.0, 0.0)
    second = wiring.via("A", 4.0, 0.0)
    wiring.wire("B", wiring.via("B", 2.0, -3.0), 2.0, -3.0, 2.0, 3.0)
    wiring.join()
    assert wiring.find(first) != wiring.find(second)
    assert sorted(port.net for port in wiring.ports()) == ["A", "A", "B"]


def test_via_on_another_net_refused():
    layout = lay.new_layout()
    wiring = group_rows.Wiring(layout.create_cell("via"))
    wiring.via("A", 1.0, 1.0)
    with pytest.raises(lay.LayoutError, match="via of B on one of A"):
        wiring.via("B", 1.0, 1.0)


def test_chain_order():
    members = [groups.Member(name, None, {"D": drain, "S": source}, 1, None)
               for name, drain, source in (("M3", "s3", "s2"), ("M1", "s1", "VDD"),
                                           ("M2", "s2", "s1"))]
    assert [member.name for member in groups.chained(members)] == ["M1", "M2", "M3"]


def test_tap_alone_gets_a_via():
    layout = lay.new_layout()
    cell = layout.create_cell("tap")
    wiring = group_rows.Wiring(cell)
    wiring.tap("VSS", (0.0, 0.0, 10.0, 10.0))
    wiring.via("A", 0.205, 5.0)     # takes the middle of the left side
    ports = sorted(wiring.ports(), key=lambda port: port.net)
    assert ports[0] == Port("A", 0.205, 5.0)
    assert ports[1].net == "VSS" and ports[1].x == 0.205
    assert abs(ports[1].y - 5.0) >= 0.8 - 1e-9
    cuts = db.Region(cell.begin_shapes_rec(layout.layer(*kit.VIA1)))
    assert cuts.count() == 2
