from fractions import Fraction

import klayout.db as kdb
import pytest

from conftest import off_grid, region
from ladcc import tech
from ladcc.primitives import shapes
from ladcc.primitives.diff_pair import diff_pair, unit_order

CASES = [("ABBA", 2), ("ABBA", 4), ("AB/BA", 2), ("AB/BA", 4), ("AB/BA", 6)]


def build(layout, pattern, units, device="nfet_01v8_lvt"):
    return diff_pair(layout, "pair", device, 2.0, 0.5, units, pattern=pattern)


def drawn_gates(pair):
    # every gate of the pair cell with the net of its finger, matched against the drawn channels
    expected = {}
    for instance in pair.cell.each_inst():
        index = [row.cell.cell_index() for row in pair.rows].index(instance.cell_index)
        row = pair.rows[index]
        assert instance.trans == kdb.Trans(0, pair.offsets[index])
        for finger, net in enumerate(row.gates):
            expected[row.gate_box(finger).to_kdb().transformed(instance.trans)] = net
    channels = region(pair.cell, "poly") & region(pair.cell, "diff")
    found = {}
    for polygon in channels.each():
        assert polygon.is_box()
        assert polygon.bbox() in expected
        found[polygon.bbox()] = expected[polygon.bbox()]
    assert len(found) == len(expected)
    return found


def centroid(gates, net):
    boxes = [box for box, owner in gates.items() if owner == net]
    area = sum(box.area() for box in boxes)
    x = sum(Fraction(box.left + box.right, 2) * box.area() for box in boxes) / area
    y = sum(Fraction(box.bottom + box.top, 2) * box.area() for box in boxes) / area
    return x, y


@pytest.mark.parametrize("pattern, units, rows", [
    ("ABBA", 2, ["ABBA"]),
    ("ABBA", 4, ["ABBAABBA"]),
    ("AB/BA", 2, ["AB", "BA"]),
    ("AB/BA", 4, ["ABBA", "BAAB"]),
    ("AB/BA", 6, ["ABBAAB", "BAABBA"]),
])
def test_unit_order(pattern, units, rows):
    assert unit_order(pattern, units) == rows
    for order in rows:
        assert order.count("A") == order.count("B")


@pytest.mark.parametrize("device", ["nfet_01v8_lvt", "pfet_01v8_lvt"])
@pytest.mark.parametrize("pattern, units", CASES)
def test_centroids_coincide(layout, device, pattern, units):
    pair = build(layout, pattern, units, device)
    gates = drawn_gates(pair)
    assert sum(net == "GA" for net in gates.values()) == 2 * units
    assert sum(net == "GB" for net in gates.values()) == 2 * units
    first, second = centroid(gates, "GA"), centroid(gates, "GB")
    assert abs(first[0] - second[0]) < tech.GRID_NM
    assert abs(first[1] - second[1]) < tech.GRID_NM


@pytest.mark.parametrize("pattern, units", CASES)
def test_dummy_at_each_end_of_every_row(layout, pattern, units):
    pair = build(layout, pattern, units)
    assert pair.patterns == ["D" + order + "D" for order in unit_order(pattern, units)]
    for row, order in zip(pair.rows, unit_order(pattern, units)):
        assert len(row.gates) == 2 * len(order) + 2
        assert row.gates[0] in ("S", "S_dummy") and row.gates[-1] in ("S", "S_dummy")
        assert row.gates[1:-1] == [f"G{unit}" for unit in order for _ in range(2)]


@pytest.mark.parametrize("pattern, units", CASES)
def test_source_is_shared(layout, pattern, units):
    pair = build(layout, pattern, units)
    for row, order in zip(pair.rows, unit_order(pattern, units)):
        drains = row.regions[2:-1:2]
        assert drains == [f"D{unit}" for unit in order]
        assert set(row.regions) - set(drains) == {"S"}
        assert row.regions[1::2] == ["S"] * (len(order) + 1)
        assert row.buses["S"][0] == "bottom" and row.buses["GB"][0] == "bottom"
        assert {row.buses[net][0] for net in ("DA", "DB", "GA")} == {"top"}
    assert sorted(pair.buses) == ["DA", "DB", "GA", "GB", "S"]


@pytest.mark.parametrize("pattern, units", CASES)
def test_straps_join_every_bus_of_their_net(layout, pattern, units):
    pair = build(layout, pattern, units)
    buses = []
    for row, offset in zip(pair.rows, pair.offsets):
        for net, (_, box) in row.buses.items():
            buses.append(("S" if net == "S_dummy" else net, box.moved(0, offset).to_kdb()))
    vias = list(kdb.Region(pair.cell.shapes(shapes.layer(layout, "via2"))).each())
    straps = list(region(pair.cell, "met3").each())
    if len(pair.rows) == 1:
        assert not vias and not straps
        return

    def inside(outer, inner):
        return outer.contains(inner.p1) and outer.contains(inner.p2)

    joined = {}
    for strap in straps:
        landed = [(net, box) for net, box in buses for via in vias
                  if inside(strap.bbox(), via.bbox()) and inside(box, via.bbox())]
        nets = {net for net, _ in landed}
        assert len(nets) == 1
        joined[nets.pop()] = {box for _, box in landed}
    assert sorted(joined) == ["DA", "DB", "GA", "GB", "S"]
    for net, box in buses:
        assert box in joined[net]


@pytest.mark.parametrize("pattern, units", CASES)
def test_on_grid(layout, pattern, units):
    assert off_grid(build(layout, pattern, units).cell) == []


@pytest.mark.parametrize("units", [1, 3, 5])
def test_odd_units_in_one_row_raise(layout, units):
    with pytest.raises(ValueError, match="cannot be common-centroid in one row"):
        build(layout, "ABBA", units)


@pytest.mark.parametrize("units", [1, 3, 5])
def test_odd_units_in_two_rows_raise(layout, units):
    with pytest.raises(ValueError, match="needs an even count"):
        build(layout, "AB/BA", units)


@pytest.mark.parametrize("pattern", ["ABBA", "AB/BA"])
@pytest.mark.parametrize("units", [0, -2, 2.0, 1.5, "2", True])
def test_units_must_be_a_whole_number(layout, pattern, units):
    with pytest.raises(ValueError, match="whole number of units"):
        build(layout, pattern, units)


@pytest.mark.parametrize("pattern", ["ABAB", "AB/AB", "", None])
def test_unknown_pattern_raises(layout, pattern):
    with pytest.raises(ValueError, match="unknown pattern"):
        build(layout, pattern, 2)


def test_unknown_device_raises(layout):
    with pytest.raises(ValueError, match="unknown device"):
        build(layout, "ABBA", 2, device="nfet_05v0_nvt")


def test_nets_must_differ(layout):
    with pytest.raises(ValueError, match="five distinct nets"):
        diff_pair(layout, "pair", "nfet_01v8_lvt", 2.0, 0.5, 2, drains=("D", "D"))
