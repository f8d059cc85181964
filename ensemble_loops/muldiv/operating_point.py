# -----------------------------------------------------------------------------
# operating_point.py   Hand operating point of muldiv from the swept curves
# -----------------------------------------------------------------------------

import math
from dataclasses import dataclass, field

import numpy as np

from ..flow.curves import VDS_GRID
from ..flow.spice_run import SizingError
from .calibration import MID_CODE
from .design import UNIT_POINT

VDS_FLOOR = VDS_GRID[0]


@dataclass
class Part:
    name: str
    geometry: str
    current: float       # A, through one device of the part
    vds: float           # V, drain-source, or source-drain for a pfet
    vdsat: float = 0.0
    diode: bool = False  # V_DS is V_GS

    @property
    def margin(self):
        return self.vds - self.vdsat


@dataclass
class Point:
    vdd: float
    inputs: tuple
    code: int
    v_out: float
    nodes: dict = field(default_factory=dict)
    parts: list = field(default_factory=list)
    i_ref: float = 0.0
    i_stack: float = 0.0
    i_bias: float = 0.0        # every branch of the bias from VDD, start-up aside
    i_loop: float = 0.0        # current of OUT
    i_out: float = 0.0         # current out of the pin I_OUT
    supply: float = 0.0

    @property
    def ideal(self):
        i_a, i_b, i_c = self.inputs
        return i_a * i_b / i_c

    @property
    def gain(self):
        return self.i_out / self.ideal


class CornerCurves:
    """The curves of one process at one temperature, with the resistor."""

    def __init__(self, name, curves, sheet, mim=2e-15):
        self.name = name
        self.curves = curves      # geometry name -> Curve
        self.sheet = sheet        # ohm per square
        self.mim = mim            # F per um2

    def __getitem__(self, name):
        try:
            return self.curves[name]
        except KeyError:
            raise SizingError(f"{self.name}: no curve of {name}")


def diode_current(curve, vgs):
    return float(math.exp(np.interp(vgs, curve.vgs, curve.diode_log)))


def reference(design, corner, vdd):
    """Branch currents and nodes of the self-biased reference.

    PR2 is the diode and PR1 copies it into NR1 at a larger V_SD, so the two
    branches differ by the pfet's drain sensitivity. NR2 runs at
    V_GS1 - I2 R with the resistor on its source.
    """
    unit, pbias = corner[design.sink.name], corner[design.pbias.name]
    resistance = corner.sheet * design.squares

    # every operating point of a corner shares the reference, so it is solved once
    key = ("reference", vdd, resistance, design.ratio, design.sink.name)
    cache = pbias.__dict__.setdefault("cache", {})
    if key not in cache:
        cache[key] = solve_reference(unit, pbias, resistance, design.ratio, vdd, corner.name)
    return cache[key]


def solve_reference(unit, pbias, resistance, ratio, vdd, name):
    def branches(vsg):
        second = diode_current(pbias, vsg)
        first = second
        for _ in range(4):
            n1 = unit.vgs_at(first)
            first = pbias.current(vsg, max(vdd - n1, 0.05))
        return first, second, unit.vgs_at(first)

    def excess(vsg):
        first, second, n1 = branches(vsg)
        r = second * resistance
        n2 = vdd - vsg
        if n2 - r < 0.05:
            return -1.0
        return n1 - r - unit.vgs_at(second / ratio, n2 - r)

    low, high = pbias.vgs_at(1e-9), min(pbias.vgs_at(10e-6), vdd - 0.1)
    if not (excess(low) > 0 > excess(high)):
        raise SizingError(f"{name}: reference has no operating point between "
                          "1 nA and 10 uA")
    for _ in range(60):
        middle = 0.5 * (low + high)
        if excess(middle) > 0:
            low = middle
        else:
            high = middle
    vsg = 0.5 * (low + high)
    first, second, n1 = branches(vsg)
    return first, second, n1, vdd - vsg


def bias(design, corner, vdd, point):
    """Reference, cascode gates and start-up; fills point and returns the node voltages."""
    unit, pbias = corner[design.sink.name], corner[design.pbias.name]
    stack, pdiode = corner[design.stack.name], corner[design.pdiode.name]
    pstack = corner[design.pstack.name]
    i_ref, i_second, n1, n2 = reference(design, corner, vdd)
    r = i_second * corner.sheet * design.squares

    # the stack runs at the quad's current density, so the drain of MO follows V_GS
    vk = vdd / 2
    for _ in range(4):
        i_stack = pstack.current(vdd - n2, max(vdd - vk, 0.05))
        k1 = stack.vgs_at(i_stack)
        vk = design.stack_count * k1

    # NP copies NR1 into the diode PD
    vcp = vdd / 2
    for _ in range(4):
        i_vcp = unit.current(n1, max(vcp, 0.05))
        vcp = vdd - pdiode.vgs_at(i_vcp)

    point.i_ref = i_ref
    point.i_stack = i_stack
    point.i_bias = i_ref + i_second + i_vcp + i_stack
    point.nodes.update(n1=n1, n2=n2, r=r, vk=vk, vcp=vcp)
    point.parts += [
        Part("NR1", design.sink.name, i_ref, n1),
        Part("NR2", design.sink.name, i_second / design.ratio, n2 - r),
        Part("PR1", design.pbias.name, i_ref, vdd - n1),
        Part("PR2", design.pbias.name, i_second, vdd - n2),
        Part("PK", design.pstack.name, i_stack, vdd - vk),
        *[Part(f"NK{index}", design.stack.name, i_stack, k1)
          for index in range(1, design.stack_count + 1)],
        Part("NP", design.sink.name, i_vcp, vcp),
        Part("PD", design.pdiode.name, i_vcp, vdd - vcp),
    ]
    return i_ref, n1, vk, vcp


def solve(design, corner, vdd, inputs, code, v_out=1.0, passes=6, saturation=False):
    """Hand operating point of the block from the swept curves."""
    i_a, i_b, i_c = inputs
    loop = design.loop()
    quad_a, quad_b, quad_c, quad_out = (corner[geometry.name] for geometry in loop)
    follower = corner[design.follower.name]
    unit, ncascode = corner[design.sink.name], corner[design.ncascode.name]
    unit_p, pcascode = corner[design.unit.name], corner[design.pcascode.name]

    point = Point(vdd, tuple(inputs), code, v_out)
    i_ref, n1, vk, vcp = bias(design, corner, vdd, point)
    on = design.units_on(code)

    pin_a = pin_c = 1.2
    vds_out = 0.6
    m = vdd - 0.6
    d_o = vk - 0.7
    p_i = q = vdd - 0.3
    for _ in range(passes):
        vgs_a = quad_a.vgs_at(i_a, pin_a)
        vgs_b = quad_b.vgs_at(i_b)
        vgs_c = quad_c.vgs_at(i_c, pin_c)
        a, c = vgs_a, vgs_c
        b = a + vgs_b
        i_loop = quad_out.current(b - c, max(vds_out, 0.05))

        tail_a = design.tail_units * unit.current(n1, a)
        tail_c = design.tail_units * unit.current(n1, c)
        if tail_a <= i_b or tail_c <= i_loop:
            raise SizingError(f"{corner.name}: a follower is cut off, its sink carries "
                              f"{min(tail_a, tail_c) * 1e9:.0f} nA")
        pin_a = a + follower.vgs_at(tail_a - i_b, vdd - a)
        pin_c = c + follower.vgs_at(tail_c - i_loop, vdd - c)

        # input leg of the mirror, a low-voltage cascode with its gate on m
        vsg = unit_p.vgs_at(i_loop / design.inputs, vdd - p_i)
        m = vdd - vsg
        p_i = cascode_source(pcascode, i_loop, vcp, m, vdd, p_i)

        if design.cascode:
            d_o = vk - ncascode.vgs_at(i_loop, max(m - d_o, 0.05))
        else:
            d_o = m
        vds_out = d_o - c
        if vds_out < 0.05:
            raise SizingError(f"{corner.name}: OUT has {vds_out:.3f} V across it")

        # output legs and their cascode
        for _ in range(3):
            sd = max(vdd - q, 0.05)
            i_total = (design.base + on) * unit_p.current(vsg, sd)
            q = vcp + pcascode.vgs_at(i_total, max(q - v_out, 0.05))

    point.i_loop, point.i_out = i_loop, i_total
    point.nodes.update(a=a, b=b, c=c, pin_a=pin_a, pin_b=b, pin_c=pin_c, d_o=d_o, m=m,
                       p_i=p_i, q=q, out=v_out)
    per_input = i_loop / design.inputs
    per_output = i_total / (design.base + on)
    point.parts += [
        Part("MA", loop[0].name, i_a, pin_a),
        Part("MB", loop[1].name, i_b, vgs_b, diode=True),
        Part("MC", loop[2].name, i_c, pin_c),
        Part("MO", loop[3].name, i_loop, vds_out),
        Part("FA", design.follower.name, tail_a - i_b, vdd - a),
        Part("FC", design.follower.name, tail_c - i_loop, vdd - c),
        Part("NA", design.sink.name, tail_a / design.tail_units, a),
        Part("NC", design.sink.name, tail_c / design.tail_units, c),
        Part("PI", design.unit.name, per_input, vdd - p_i),
        Part("PIC", design.pcascode.name, i_loop, p_i - m),
        Part("PB", design.unit.name, per_output, vdd - q),
        Part("POC", design.pcascode.name, i_total, q - v_out),
    ]
    if on:
        point.parts.append(Part("PS", design.unit.name, per_output, vdd - q))
    if design.cascode:
        point.parts.append(Part("NK", design.ncascode.name, i_loop, m - d_o))

    if saturation:
        for part in point.parts:
            curve = corner[part.geometry]
            part.vdsat = curve.vdsat(part.current)

    # gate-line buffer: its pair sits a gate-source voltage under m
    tail_buffer = 0.0
    if design.buffered:
        pair = corner[design.pair.name]
        tail_node = m - 0.6
        for _ in range(3):
            tail_buffer = design.buffer_tail * unit.current(n1, max(tail_node, 0.05))
            tail_node = m - pair.vgs_at(tail_buffer / 2, 1.0)
        point.nodes.update(tl=tail_node)
        point.parts.append(Part("NT", design.sink.name, tail_buffer / design.buffer_tail,
                                tail_node))

    # every branch that runs from VDD
    point.supply = ((tail_a - i_b) + (tail_c - i_loop) + i_loop + i_total + point.i_bias
                    + tail_buffer + startup_node(design, corner, vdd, n1)[1])
    return point


def cascode_source(curve, current, gate, drain, vdd, guess):
    """Source of the input leg's pfet cascode, in triode where its bias leaves it no room.

    At low current on a hot corner the unit's V_SG and the cascode's own V_SG
    fall below the cascode bias, so the source would sit under the drain. The
    device then runs in triode a few millivolts above its drain instead.
    """
    source = gate + curve.vgs_at(current, max(guess - drain, VDS_FLOOR))
    if source >= drain + VDS_FLOOR:
        return source
    low, high = drain, vdd
    for _ in range(50):
        middle = 0.5 * (low + high)
        if low_current(curve, middle - gate, middle - drain) < current:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def low_current(curve, vgs, vds):
    """Current of a curve below its lowest V_DS, where it is taken as linear in V_DS."""
    floor = VDS_FLOOR
    if vds >= floor:
        return curve.current(vgs, vds)
    return curve.current(vgs, floor) * max(vds, 0.0) / floor


def stack_current(curve, vdd, count):
    """Current of count pfets in series from VDD to about 0 V, every gate at 0 V."""
    key = ("stack", vdd, count)
    cache = curve.__dict__.setdefault("cache", {})
    if key in cache:
        return cache[key]

    def drop(current):
        # walk down from VDD, each device at the V_SD that passes current
        source, total = vdd, 0.0
        for _ in range(count):
            if low_current(curve, source, source) < current:
                return float("inf")
            low, high = 0.0, source
            for _ in range(40):
                middle = 0.5 * (low + high)
                if low_current(curve, source, middle) < current:
                    low = middle
                else:
                    high = middle
            source -= high
            total += high
        return total

    low, high = 1e-12, 1e-5
    for _ in range(50):
        middle = math.sqrt(low * high)
        if drop(middle) < vdd:
            low = middle
        else:
            high = middle
    cache[key] = low
    return low


def startup_node(design, corner, vdd, n1):
    """Start-up node once the reference runs, and the current through it.

    The node sits within millivolts of VSS, so the stack is solved down to
    0 V and NS2 is taken in its linear region.
    """
    pstart, hold = corner[design.pstart.name], corner[design.hold.name]
    pull = stack_current(pstart, vdd, design.start_stack)
    conductance = hold.current(n1, VDS_FLOOR) / VDS_FLOOR
    st = pull / conductance
    if st > VDS_FLOOR:
        low, high = VDS_FLOOR, vdd
        for _ in range(60):
            st = 0.5 * (low + high)
            if hold.current(n1, st) < pull:
                low = st
            else:
                high = st
    return st, pull


def startup(design, corner, vdd):
    """Start-up figures: NS3's leakage once running, and its pull when dead."""
    switch = corner[design.switch.name]
    point = Point(vdd, UNIT_POINT, MID_CODE, 1.0)
    i_ref, n1, _, _ = bias(design, corner, vdd, point)
    st, _ = startup_node(design, corner, vdd, n1)
    leak = switch.current(st, point.nodes["n2"]) if st > 0 else 0.0
    # dead: n1 at 0 V, so NS2 is off and the stack takes st to VDD
    pull = switch.current(vdd, 1.0)
    return {"i_ref": i_ref, "st": st, "leak": leak, "pull": pull}


def slope_at(curve, part):
    return curve.slope(part.current, None if part.diode else max(part.vds, 0.05))

