# -----------------------------------------------------------------------------
# test_router.py   Over-the-cell wiring of the block
# -----------------------------------------------------------------------------

import itertools

import pytest

from ensemble_loops.muldiv.layout import router
from ensemble_loops.muldiv.layout.router import RouteError

OUTLINE = (0.0, 0.0, 60.0, 40.0)


def boxes_by_net(ports, buses, fans):
    found = [(router.pad(x, y, outward), net) for net, x, y, outward in ports]
    found += [((x1, y1, x2, y2), net) for x1, y1, x2, y2, net in fans]
    for bus in buses.values():
        found += [(box, bus.net) for boxes in bus.paths for box in boxes]
    return found


def clash(found):
    """First pair of metal 4 boxes of two nets closer than the spacing."""
    for (first, net_a), (second, net_b) in itertools.combinations(found, 2):
        if net_a != net_b and router.overlaps(router.grown(first, router.SPACE4 - 1e-6), second):
            return first, net_a, second, net_b
    return None


def test_two_ports_drop_straight_to_one_bus():
    ports = [("a", 10.0, 5.0, 1), ("a", 30.0, 9.0, 1)]
    buses, fans = router.route(ports, OUTLINE)
    assert not fans
    assert sorted(buses["a"].columns) == [10.0, 30.0]
    assert buses["a"].x1 < 10.0 and buses["a"].x2 > 30.0


def test_bus_takes_the_track_nearest_its_ports_either_way():
    low = router.route([("a", 10.0, 4.0, 1), ("a", 20.0, 4.0, 1)], OUTLINE)[0]["a"].y
    high = router.route([("a", 10.0, 30.0, 1), ("a", 20.0, 30.0, 1)], OUTLINE)[0]["a"].y
    assert abs(low - 4.0) <= router.BUS_PITCH / 2 and abs(high - 30.0) <= router.BUS_PITCH / 2


def test_dense_row_fans_out_without_a_clash():
    nets = ["a", "b", "c", "d", "a", "e", "f", "b"]
    row = [(net, 20.0 + 0.8 * index, 20.0, -1) for index, net in enumerate(nets)]
    far = [(net, 5.0 + 6.0 * index, 2.0 + 36.0 * (index % 2), 1)
           for index, net in enumerate("abcdef")]
    ports = row + far
    buses, fans = router.route(ports, OUTLINE)
    assert fans
    assert clash(boxes_by_net(ports, buses, fans)) is None
    for bus in buses.values():
        assert all(abs(a - b) >= 2 * router.VIA4_SIZE - 1e-6
                   for a, b in itertools.combinations(bus.columns, 2))


def test_pin_bus_reaches_its_edge():
    buses, _ = router.route([("VDD", 30.0, 10.0, 1)], OUTLINE, edges={"VDD": "right"})
    assert buses["VDD"].x2 == OUTLINE[2]


def test_lone_port_without_a_pin_fails():
    with pytest.raises(RouteError, match="net a has one port"):
        router.route([("a", 10.0, 10.0, 1), ("b", 20.0, 10.0, 1), ("b", 30.0, 10.0, 1)], OUTLINE)


def test_walled_port_fails_naming_its_net():
    wall = [(8.0, 12.0, 52.0, 13.0, "x"), (8.0, 7.0, 52.0, 8.0, "x"),
            (8.0, 7.0, 9.0, 13.0, "x"), (51.0, 7.0, 52.0, 13.0, "x")]
    ports = [("a", 30.0, 10.0, 1), ("a", 30.0, 30.0, 1)]
    with pytest.raises(RouteError, match="a port at \\(30.000, 10.000\\)"):
        router.route(ports, OUTLINE, obstacles=wall)


def test_full_tracks_fail():
    short = (0.0, 0.0, 60.0, 4.0)
    ports = [("a", 5.0, 1.0, 1), ("a", 55.0, 1.0, 1), ("b", 6.0, 3.0, 1), ("b", 54.0, 3.0, 1)]
    with pytest.raises(RouteError, match="no metal 5 track is free"):
        router.route(ports, short)


def test_closing_fills_a_same_net_gap_only():
    merged = router.closed([(0.0, 0.0, 1.0, 0.3), (1.2, 0.0, 2.0, 0.3)])
    assert merged.count() == 1
    apart = router.closed([(0.0, 0.0, 1.0, 0.3), (1.4, 0.0, 2.0, 0.3)])
    assert apart.count() == 2


def test_a_bus_stretches_only_clear_of_its_track_neighbour():
    left = router.Route("a", 10.0, 5.0, 20.0)
    right = router.Route("b", 10.0, 30.0, 40.0)
    above = router.Route("c", 13.2, 30.0, 40.0)
    buses = {"a": left, "b": right, "c": above}
    assert router.stretched(buses, left, 29.0, OUTLINE) is None
    assert router.stretched(buses, left, 25.0, OUTLINE) == (5.0, 26.3)
    assert router.stretched({"a": left, "c": above}, left, 35.0, OUTLINE) == (5.0, 36.3)


def test_buses_and_columns_keep_inside_the_outline():
    assert router.bus_span([0.9], OUTLINE)[0] >= OUTLINE[0]
    assert router.bus_span([59.5], OUTLINE)[1] <= OUTLINE[2]
    buses, _ = router.route([("a", 0.3, 5.0, 1), ("a", 59.8, 30.0, 1)], OUTLINE)
    assert all(router.inside(column, OUTLINE) for column in buses["a"].columns)
    assert OUTLINE[0] <= buses["a"].x1 and buses["a"].x2 <= OUTLINE[2]


def test_a_gap_to_a_wide_plate_of_the_net_is_filled():
    assert router.closed([(0.0, 0.0, 5.0, 5.0), (5.35, 0.0, 6.0, 0.3)], router.WIDE_SPACE).count() == 1
    assert router.closed([(0.0, 0.0, 5.0, 5.0), (5.45, 0.0, 6.0, 0.3)], router.WIDE_SPACE).count() == 2
