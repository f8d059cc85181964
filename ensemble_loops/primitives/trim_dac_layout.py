# -----------------------------------------------------------------------------
# trim_dac_layout.py   Drawing and wiring of the output array
# -----------------------------------------------------------------------------

from ..flow import kit
from ..flow import layout as lay
from .guard_ring import TAP_WIDTH, GuardRing
from .unit_rows import cascode, centre, generated, placed, tie_strips, vdd_bar

WIRE           = 0.40     # metal 2 stubs and lines, metal 3 tracks, metal 1 bars
HALF           = WIRE / 2
BAR_DROP       = 0.35     # VDD bar centre below a row
SWITCH_FINGERS = 3        # inverter pfet, tie-off and pass gate of one bit


def level(net):
    """Switch track of a net; the TRIM and TB nets of all bits share one level each."""
    return net.rstrip("0123456789") if net.startswith(("TRIM", "TB")) else net


class Spans:
    """Extent in x of every horizontal track, by key."""

    def __init__(self):
        self.found = {}

    def add(self, key, x):
        low, high = self.found.get(key, (x, x))
        self.found[key] = (min(low, x), max(high, x))


def stub(cell, x, y, y_track):
    lay.rect(cell, kit.MET2, x - HALF, min(y, y_track) - HALF, x + HALF, max(y, y_track) + HALF)
    lay.via2(cell, x, y_track)


def draw(dac, out_dir, name):
    p, plan = dac.params, dac.plan
    w, l = p["unit_w"], p["unit_l"]
    layout = lay.new_layout()
    top = layout.create_cell(name)

    parts = {length: generated(layout, w, l, length, out_dir, kit.PFET_5V)
             for length in sorted(set(dac.parts))}
    switch = generated(layout, w, l, SWITCH_FINGERS, out_dir, kit.PFET_5V)
    inverter = generated(layout, p["switch_w"], p["switch_l"], 1, out_dir, kit.NFET_5V)

    # rings first, so the bars and straps can reach their taps
    nwell_tap = GuardRing.draw(top, *plan.nwell_box, "nwell")["B"]
    ptap_tap = GuardRing.draw(top, *plan.ptap_box, "ptap")["B"]

    drains = Spans()          # (row, net) -> x of the drain vias
    band = Spans()            # net -> x of everything on a band track
    lines = {}                # (column, net) -> highest via
    switches = Spans()        # level -> x on the switch tracks

    # array rows, each device between its own strips
    for row, (symbols, y) in enumerate(zip(dac.rows, plan.row_y)):
        bar = lay.snap(y - BAR_DROP)
        vdd_bar(top, nwell_tap, bar)
        column = 0
        for part, (text, nets, x0) in enumerate(zip(dac.split(symbols), dac.strips[row],
                                                    plan.part_x)):
            strips, gates, middle = placed(top, parts[len(text)], x0, y)
            for net, x in tie_strips(top, strips, nets, bar, middle):
                y_track = plan.drain_tracks[(row, net)]
                stub(top, x, middle, y_track)
                drains.add((row, net), x)

            for k, (symbol, box) in enumerate(zip(text, gates)):
                if symbol == dac.dummy:
                    # gate strapped to the outer strip across any dummies beside it, all on VDD
                    if set(symbols[:column + k]) <= {dac.dummy}:
                        outer = strips[0]
                        lay.rect(top, kit.MET1, outer[0], outer[3] - 0.1, box[0] + 0.2, box[3])
                    else:
                        outer = strips[-1]
                        lay.rect(top, kit.MET1, box[2] - 0.2, outer[3] - 0.1, outer[2], box[3])
                    continue
                net = dac.gate_net(symbol)
                x_line = plan.lines[(column + k, net)]
                y_gate = centre(box)[1]
                lay.via1(top, x_line, y_gate)
                lines[(column + k, net)] = max(lines.get((column + k, net), y_gate), y_gate)
            column += len(text)

    # drain tracks across to their column lines
    for (row, net), (low, _) in drains.found.items():
        y = plan.drain_tracks[(row, net)]
        x_column = plan.columns[net]
        lay.rect(top, kit.MET3, low - HALF, y - HALF, x_column + HALF, y + HALF)
        lay.via2(top, x_column, y)

    # gate lines down to the band
    for (column, net), high in lines.items():
        x, y_band = plan.lines[(column, net)], plan.band[net]
        lay.rect(top, kit.MET2, x - HALF, y_band - HALF, x + HALF, high + HALF)
        lay.via2(top, x, y_band)
        band.add(net, x)

    # switch row: inverter pfet, tie-off and pass gate of each bit
    bar = lay.snap(plan.switch_y - BAR_DROP)
    vdd_bar(top, nwell_tap, bar)
    for index, x0 in enumerate(plan.bit_x):
        strips, gates, middle = placed(top, switch, x0, plan.switch_y)
        nets = [f"TB{index}", "VDD", f"GS{index}", "G"]
        for net, x in tie_strips(top, strips, nets, bar, middle):
            stub(top, x, middle, plan.switch_tracks[level(net)])
            switches.add(net, x)
        for box, net in zip(gates, [f"TRIM{index}", f"TRIM{index}", f"TB{index}"]):
            x, y_gate = centre(box)
            lay.via1(top, x, y_gate)
            stub(top, x, y_gate, plan.switch_tracks[level(net)])
            switches.add(net, x)

    # inverter nfets, source to the p+ tap and TRIM up to its pin
    for index, x0 in enumerate(plan.nfet_x):
        strips, gates, middle = placed(top, inverter, x0, plan.nfet_y)
        source, drain = strips
        lay.rect(top, kit.MET1, source[0], ptap_tap[1] + TAP_WIDTH / 2, source[2], source[1])
        x = centre(drain)[0]
        lay.via1(top, x, middle)
        stub(top, x, middle, plan.switch_tracks["TB"])
        switches.add(f"TB{index}", x)
        x, y_gate = centre(gates[0])
        lay.via1(top, x, y_gate)
        stub(top, x, y_gate, plan.switch_tracks["TRIM"])
        switches.add(f"TRIM{index}", x)
        lay.rect(top, kit.MET2, x - HALF, y_gate, x + HALF, plan.top)
        lay.pin(top, kit.MET2, f"TRIM{index}", x - HALF, plan.top - 2 * WIRE, x + HALF, plan.top)

    lowest = {}

    def to_column(net, y):
        lay.via2(top, plan.columns[net], y)
        lowest[net] = min(lowest.get(net, y), y)

    # switch tracks, on to the column line of a net that has one
    for net, (low, high) in switches.found.items():
        y = plan.switch_tracks[level(net)]
        if net in plan.columns:
            high = plan.columns[net]
            to_column(net, y)
        lay.rect(top, kit.MET3, low - HALF, y - HALF, high + HALF, y + HALF)

    # cascodes, their stubs down to the band
    if dac.has_input:
        device = generated(layout, round(p["cascode_w"] / p["cascode_fingers"], 6),
                           p["cascode_l"], p["cascode_fingers"], out_dir, kit.PFET_5V)
        for box, nets in zip(plan.cascode_boxes, (("G", "CP", "PI"), ("OUT", "CP", "Q"))):
            points = cascode(top, device, box, WIRE, down=True)
            for role, net in zip("DGS", nets):
                x, y = points[role]
                stub(top, x, y, plan.band[net])
                band.add(net, x)

    # band tracks, each between its lines or stubs and its column line
    for net, (low, high) in band.found.items():
        y = plan.band[net]
        x_column = plan.columns[net]
        to_column(net, y)
        lay.rect(top, kit.MET3, min(low, x_column) - HALF, y - HALF, max(high, x_column) + HALF,
                 y + HALF)
    for (row, net), y in plan.drain_tracks.items():
        lowest[net] = min(lowest.get(net, y), y)

    # VDD from the n-well tap beside the lowest bar
    y_vdd = lay.snap(plan.row_y[-1] - BAR_DROP)
    x_tap = lay.snap(nwell_tap[2] - TAP_WIDTH / 2)
    lay.via1(top, x_tap, y_vdd)
    lay.rect(top, kit.MET2, x_tap - HALF, y_vdd - HALF, plan.columns["VDD"], y_vdd + HALF)
    lowest["VDD"] = y_vdd

    # column lines, with the pins of the ports at their top
    highest = {net: y for (_, net), y in plan.drain_tracks.items()}
    for net, x in plan.columns.items():
        if net in dac.ports:
            lay.rect(top, kit.MET2, x - HALF, lowest[net] - HALF, x + HALF, plan.top)
            lay.pin(top, kit.MET2, net, x - HALF, plan.top - 2 * WIRE, x + HALF, plan.top)
        else:
            up = max(y for (_, name), y in plan.drain_tracks.items() if name == net) \
                if net in highest else plan.switch_tracks[level(net)]
            lay.rect(top, kit.MET2, x - HALF, lowest[net] - HALF, x + HALF, up + HALF)

    # VSS at the top-left corner of the p+ tap
    x_vss, y_vss = lay.snap(ptap_tap[0] + TAP_WIDTH / 2), lay.snap(ptap_tap[3] - TAP_WIDTH / 2)
    lay.via1(top, x_vss, y_vss)
    lay.pin(top, kit.MET2, "VSS", x_vss - HALF, y_vss - HALF, x_vss + HALF, y_vss + HALF)

    lay.rect(top, kit.HVI, *plan.bbox)
    return lay.write_views(layout, dac.subckt(name), out_dir, name)
