# -----------------------------------------------------------------------------
# trim_dac_layout.py   Drawing and wiring of the output array
# -----------------------------------------------------------------------------

from ..flow import kit
from ..flow import layout as lay
from .array_order import drain_net
from .guard_ring import TAP_WIDTH, GuardRing
from .unit_rows import cascode, centre, generated, placed, tie_strips

WIRE           = 0.40     # metal 2 stubs and column lines, metal 3 tracks
HALF           = WIRE / 2
TRACK          = 0.30     # metal 3 drain tracks, at the least width
TOP_RISE       = 0.80     # upper track of the top row over its diffusion middle
BAR_DROP       = 0.35     # room for a wire-wide bar below a row, which sets the pitch
BAR            = 0.14     # VDD bar, centred on the lower edge of its row
LINE           = 0.20     # gate lines over the columns
SWITCH_FINGERS = 3        # inverter pfet, tie-off and pass gate of one bit


def level(net):
    """Switch track of a net; the TRIM and TB nets of all bits share one level each."""
    return net.rstrip("0123456789") if net.startswith(("TRIM", "TB")) else net


# -----------------------------------------------------------------------------
# Nets of each routing level
# -----------------------------------------------------------------------------

def drain_nets(row):
    return [net for net in ("PI", "Q") if any(drain_net(symbol) == net for symbol in row)]


# PI and Q take the row boundaries in turn, PI at the top, and each track
# serves the rows on both sides of it. A PI track then lies a row pitch from
# the Q tracks beside it. Keep them apart, because the capacitance of PI sets
# a pole of the gate loop, and two tracks in one row couple along its length.
def drain_levels(rows, row_y, middle):
    """y of the drain track of each (row, net) (um)."""
    if not any(len(drain_nets(names)) > 1 for names in rows):
        return {(row, net): lay.snap(row_y[row] + middle)
                for row, names in enumerate(rows) for net in drain_nets(names)}

    found = {}
    for row, names in enumerate(rows):
        for net in drain_nets(names):
            edge = row if (net == "PI") == (row % 2 == 0) else row + 1
            if edge == 0:
                y = row_y[0] + middle + TOP_RISE
            elif edge == len(rows):
                y = row_y[-1] + middle
            else:
                y = row_y[edge - 1]
            found[(row, net)] = lay.snap(y)
    return found


def switch_nets(bits):
    return ["TRIM", "TB", "G"] + [f"GS{index}" for index in range(len(bits))]


def column_nets(dac):
    """Column lines at the right, from the ring outwards."""
    nets = ["VDD"] + [f"GS{index}" for index in range(len(dac.bits))] + ["G"]
    if dac.buffered:
        nets.append("M")
    if dac.has_input:
        nets += ["PI", "Q", "CP", "OUT"]
    else:
        nets += ["Q"]
    return nets


def band_nets(dac):
    """Tracks under the array: G, the segment lines and, on shared levels, the cascodes."""
    levels = [["G"]] + [[f"GS{index}"] for index in range(len(dac.bits))]
    if dac.has_input:
        while len(levels) < 5:
            levels.append([])
        for level, net in zip(levels[1:], ("CP", "PI", "Q", "OUT")):
            level.append(net)

    # M runs right from its column past the tracks of CP to OUT, so it takes
    # the first level below them
    if dac.buffered:
        if len(levels) < 6:
            levels.append([])
        levels[5].append("M")
    return levels


# -----------------------------------------------------------------------------
# Drawing
# -----------------------------------------------------------------------------

class Spans:
    """Extent in x of every horizontal track, by key."""

    def __init__(self):
        self.found = {}

    def add(self, key, x):
        low, high = self.found.get(key, (x, x))
        self.found[key] = (min(low, x), max(high, x))


# The generator's gate contact strip runs the whole length of every unit, and
# the bar of the row above runs beside it. The bar is drawn at the least width
# of metal 1 on the lower edge of its own row, well clear of that strip.
def vdd_bar(cell, tap, y):
    lay.rect(cell, kit.MET1, tap[0], y - BAR / 2, tap[2], y + BAR / 2)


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

    drains = Spans()          # (net, y) -> x of the drain vias
    band = Spans()            # net -> x of everything on a band track
    lines = {}                # (column, net) -> highest via
    switches = Spans()        # level -> x on the switch tracks

    # array rows, each device between its own strips
    for row, (symbols, y) in enumerate(zip(dac.rows, plan.row_y)):
        vdd_bar(top, nwell_tap, y)
        column = 0
        for part, (text, nets, x0) in enumerate(zip(dac.split(symbols), dac.strips[row],
                                                    plan.part_x)):
            strips, gates, middle = placed(top, parts[len(text)], x0, y)
            for net, x in tie_strips(top, strips, nets, y, middle):
                y_track = plan.drain_tracks[(row, net)]
                stub(top, x, middle, y_track)
                drains.add((net, y_track), x)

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
    for (net, y), (low, _) in drains.found.items():
        x_column = plan.columns[net]
        lay.rect(top, kit.MET3, low - HALF, y - TRACK / 2, x_column + HALF, y + TRACK / 2)
        lay.via2(top, x_column, y)

    # gate lines down to the band
    for (column, net), high in lines.items():
        x, y_band = plan.lines[(column, net)], plan.band[net]
        lay.rect(top, kit.MET2, x - LINE / 2, y_band - HALF, x + LINE / 2, high + HALF)
        lay.via2(top, x, y_band)
        band.add(net, x)

    # switch row: inverter pfet, tie-off and pass gate of each bit
    vdd_bar(top, nwell_tap, plan.switch_y)
    for index, x0 in enumerate(plan.bit_x):
        strips, gates, middle = placed(top, switch, x0, plan.switch_y)
        nets = [f"TB{index}", "VDD", f"GS{index}", "G"]
        for net, x in tie_strips(top, strips, nets, plan.switch_y, middle):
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
        roles = ((dac.input_drain, "CP", "PI"), ("OUT", "CP", "Q"))
        for box, nets in zip(plan.cascode_boxes, roles):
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
    y_vdd = plan.row_y[-1]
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
