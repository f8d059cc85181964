# -----------------------------------------------------------------------------
# trim_dac_layout.py   Drawing and wiring of the trim DAC
# -----------------------------------------------------------------------------

from ..flow import kit
from ..flow import layout as lay
from .guard_ring import TAP_WIDTH, GuardRing
from .unit_rows import centre, generated, placed, tie_strips, vdd_bar

WIRE           = 0.40     # metal 2 stubs, metal 3 tracks, metal 1 bars
HALF           = WIRE / 2
BAR_DROP       = 0.35     # VDD bar centre below a row
SWITCH_FINGERS = 3        # inverter pfet, tie-off and pass gate of one bit


def level(row, net):
    """Track key of a net; the TRIM and TB nets of all bits share one level each."""
    if row == "T" and net.startswith(("TRIM", "TB")):
        return (row, net.rstrip("0123456789"))
    return (row, net)


class Wiring:
    """Metal 2 stubs onto metal 3 tracks, and the extent of every track."""

    def __init__(self, cell, plan):
        self.cell = cell
        self.plan = plan
        self.spans = {}

    def stub(self, row, net, x, y):
        y_track = self.plan.tracks[level(row, net)]
        lay.rect(self.cell, kit.MET2, x - HALF, min(y, y_track) - HALF, x + HALF,
                 max(y, y_track) + HALF)
        lay.via2(self.cell, x, y_track)
        low, high = self.spans.get((row, net), (x, x))
        self.spans[(row, net)] = (min(low, x), max(high, x))

    def tracks(self):
        """Tracks across their stubs, and on to the column line of a net that has one."""
        for (row, net), (low, high) in self.spans.items():
            y = self.plan.tracks[level(row, net)]
            column = self.plan.columns.get(net)
            if column is not None:
                high = column
                lay.via2(self.cell, column, y)
            lay.rect(self.cell, kit.MET3, low - HALF, y - HALF, high + HALF, y + HALF)


def draw(dac, out_dir, name):
    p, plan = dac.params, dac.plan
    w, l = p["unit_w"], p["unit_l"]
    layout = lay.new_layout()
    top = layout.create_cell(name)
    wiring = Wiring(top, plan)

    array = generated(layout, w, l, len(dac.rows[0]), out_dir, kit.PFET_5V)
    switch = generated(layout, w, l, SWITCH_FINGERS, out_dir, kit.PFET_5V)
    inverter = generated(layout, p["switch_w"], p["switch_l"], 1, out_dir, kit.NFET_5V)

    # rings first, so the bars and straps can reach their taps
    nwell_tap = GuardRing.draw(top, *plan.nwell_box, "nwell")["B"]
    ptap_tap = GuardRing.draw(top, *plan.ptap_box, "ptap")["B"]

    # array rows
    drains = []
    for row, (symbols, nets, y) in enumerate(zip(dac.rows, dac.strips, plan.row_y)):
        strips, gates, middle = placed(top, array, 0.0, y)
        bar = lay.snap(y - BAR_DROP)
        vdd_bar(top, nwell_tap, bar)
        drain_x = [x for _, x in tie_strips(top, strips, nets, bar, middle)]
        if drain_x:
            lay.rect(top, kit.MET2, drain_x[0] - HALF, middle - HALF, drain_x[-1] + HALF,
                     middle + HALF)
            lay.via2(top, drain_x[-1], middle)
            drains.append((drain_x[-1], middle))

        last = len(symbols) - 1
        for column, (symbol, box) in enumerate(zip(symbols, gates)):
            if symbol == dac.dummy:
                # gate strapped to the outer strip, which is on VDD
                outer = strips[0] if column == 0 else strips[last + 1]
                if column == 0:
                    lay.rect(top, kit.MET1, outer[0], outer[3] - 0.1, box[0] + 0.2, box[3])
                else:
                    lay.rect(top, kit.MET1, box[2] - 0.2, outer[3] - 0.1, outer[2], box[3])
                continue
            x, y_gate = centre(box)
            lay.via1(top, x, y_gate)
            wiring.stub(row, dac.gate_net(symbol), x, y_gate)

    # switch row: inverter pfet, tie-off and pass gate of each bit
    bar = lay.snap(plan.switch_y - BAR_DROP)
    vdd_bar(top, nwell_tap, bar)
    for index, x0 in enumerate(plan.bit_x):
        strips, gates, middle = placed(top, switch, x0, plan.switch_y)
        nets = [f"TB{index}", "VDD", f"GS{index}", "G"]
        for net, x in tie_strips(top, strips, nets, bar, middle):
            wiring.stub("T", net, x, middle)
        for box, net in zip(gates, [f"TRIM{index}", f"TRIM{index}", f"TB{index}"]):
            x, y_gate = centre(box)
            lay.via1(top, x, y_gate)
            wiring.stub("T", net, x, y_gate)

    # inverter nfets, source to the p+ tap and TRIM up to its pin
    for index, x0 in enumerate(plan.nfet_x):
        strips, gates, middle = placed(top, inverter, x0, plan.nfet_y)
        source, drain = strips
        lay.rect(top, kit.MET1, source[0], ptap_tap[1] + TAP_WIDTH / 2, source[2], source[1])
        x = centre(drain)[0]
        lay.via1(top, x, middle)
        wiring.stub("T", f"TB{index}", x, middle)
        x, y_gate = centre(gates[0])
        lay.via1(top, x, y_gate)
        wiring.stub("T", f"TRIM{index}", x, y_gate)
        lay.rect(top, kit.MET2, x - HALF, y_gate, x + HALF, plan.top)
        lay.pin(top, kit.MET2, f"TRIM{index}", x - HALF, plan.top - 2 * WIRE, x + HALF, plan.top)

    wiring.tracks()

    # drains across to the Q column line
    for x, y in drains:
        lay.rect(top, kit.MET3, x - HALF, y - HALF, plan.columns["Q"] + HALF, y + HALF)
        lay.via2(top, plan.columns["Q"], y)

    # VDD from the n-well tap beside the lowest bar
    y_vdd = lay.snap(plan.row_y[-1] - BAR_DROP)
    x_tap = lay.snap(nwell_tap[2] - TAP_WIDTH / 2)
    lay.via1(top, x_tap, y_vdd)
    lay.rect(top, kit.MET2, x_tap - HALF, y_vdd - HALF, plan.columns["VDD"], y_vdd + HALF)

    # column lines, with the pins of the ports at their top
    lowest = {"VDD": y_vdd, "Q": min(y for _, y in drains)}
    for (row, net), y in plan.tracks.items():
        if net in plan.columns:
            lowest[net] = min(lowest.get(net, y), y)
    for net, x in plan.columns.items():
        lay.rect(top, kit.MET2, x - HALF, lowest[net] - HALF, x + HALF, plan.top)
        if net in dac.ports:
            lay.pin(top, kit.MET2, net, x - HALF, plan.top - 2 * WIRE, x + HALF, plan.top)

    # VSS at the top-left corner of the p+ tap
    x_vss, y_vss = lay.snap(ptap_tap[0] + TAP_WIDTH / 2), lay.snap(ptap_tap[3] - TAP_WIDTH / 2)
    lay.via1(top, x_vss, y_vss)
    lay.pin(top, kit.MET2, "VSS", x_vss - HALF, y_vss - HALF, x_vss + HALF, y_vss + HALF)

    lay.rect(top, kit.HVI, *plan.bbox)
    return lay.write_views(layout, dac.subckt(name), out_dir, name)
