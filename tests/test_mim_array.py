import itertools

import klayout.db as kdb
import pytest

from conftest import off_grid, region
from ladcc import cells, tech
from ladcc.primitives.mim_array import lines_per_column, mim_array, placement

WEIGHTS = (1, 1, 2, 4, 8)


@pytest.fixture
def array4(layout):
    return mim_array(layout, "array", **cells.MIM_ARRAY4)


def extracted(block):
    """Nets of the drawn array, with via3 joining capm to met4 inside a capm and met3 to met4 outside."""
    layout, cell = block.cell.layout(), block.cell
    extractor = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))
    names = ("met1", "via", "met2", "via2", "met3", "via3", "capm", "met4")
    layers = {name: extractor.make_layer(layout.layer(*tech.LAYERS[name]), name) for name in names}
    inside = layers["via3"] & layers["capm"]
    outside = layers["via3"] - layers["capm"]
    extractor.register(inside, "via3_capm")
    extractor.register(outside, "via3_met3")
    for name in ("met1", "met2", "met3", "capm", "met4"):
        extractor.connect(layers[name])
    for lower, cut, upper in (("met1", layers["via"], "met2"), ("met2", layers["via2"], "met3"),
                              ("met3", outside, "met4"), ("capm", inside, "met4")):
        extractor.connect(cut)
        extractor.connect(layers[lower], cut)
        extractor.connect(cut, layers[upper])
    extractor.extract_netlist()

    def net(name, point):
        found = extractor.probe_net(layers[name], kdb.Point(*point))
        assert found is not None, (name, point)
        return found

    buses = {name: net("met1", box.center).cluster_id for name, (side, box) in block.buses.items()}
    assert len(set(buses.values())) == len(buses)
    owner = {cluster: name for name, cluster in buses.items()}
    units = []
    for polygon in region(cell, "capm").each():
        box = polygon.bbox()
        centre = (box.center().x, box.center().y)
        units.append((centre, owner.get(net("met3", centre).cluster_id), owner.get(net("capm", centre).cluster_id)))

    def plates(name):
        cluster = buses[name]
        found = next(item for item in extractor.netlist().top_circuit().each_net() if item.cluster_id == cluster)
        return extractor.shapes_of_net(found, layers["met3"], True)
    return units, plates


def test_units_per_group(array4):
    units, _ = extracted(array4)
    counts = {}
    for _, bottom, top in units:
        counts[bottom] = counts.get(bottom, 0) + 1
        assert top == ("VSS" if bottom == "VSS" else "TOP")
    assert counts == {"B0": 1, "B1": 1, "B2": 2, "B3": 4, "B4": 8, "VSS": 20}


def test_every_group_is_centred(array4):
    units, _ = extracted(array4)
    xs, ys = [centre[0] for centre, _, _ in units], [centre[1] for centre, _, _ in units]
    middle = ((min(xs) + max(xs)) / 2, (min(ys) + max(ys)) / 2)
    assert middle == array4.center
    for net in array4.nets:
        members = [centre for centre, bottom, _ in units if bottom == net]
        for axis in (0, 1):
            drift = abs(sum(centre[axis] for centre in members) / len(members) - middle[axis])
            assert drift <= array4.pitch[axis] / 2, (net, axis, drift)
            if len(members) % 2 == 0:
                assert drift == 0, (net, axis)


def test_dummy_ring_is_complete(array4):
    units, _ = extracted(array4)
    xs, ys = {centre[0] for centre, _, _ in units}, {centre[1] for centre, _, _ in units}
    assert len(xs) == array4.columns + 2 and len(ys) == array4.rows + 2
    edge = [(centre, bottom) for centre, bottom, _ in units
            if centre[0] in (min(xs), max(xs)) or centre[1] in (min(ys), max(ys))]
    assert len(edge) == 2 * (len(xs) + len(ys)) - 4
    assert {bottom for _, bottom in edge} == {"VSS"}
    assert sum(bottom == "VSS" for _, bottom, _ in units) == len(edge)


def test_bottom_plates_keep_apart(array4):
    _, plates = extracted(array4)
    space = tech.rule_nm("capm.2b")
    for first, second in itertools.combinations(array4.nets + ("VSS",), 2):
        assert plates(first).separation_check(plates(second), space).is_empty(), (first, second)
    assert not plates("B0").separation_check(plates("B1"), 2 * space).is_empty()


def test_no_vertex_off_grid(array4):
    assert off_grid(array4.cell) == []


@pytest.mark.parametrize("weights", [(1, 2, 4, 8), (1, 1, 2, 4), (3, 3, 2), (1,), (1, 2)])
def test_other_groups_are_centred(weights):
    rows, columns, grid = placement(weights)
    assert sorted(grid) == [(row, column) for row in range(rows) for column in range(columns)]
    for index, weight in enumerate(weights):
        places = [place for place, owner in grid.items() if owner == index]
        assert len(places) == weight
        for axis, size in ((0, rows), (1, columns)):
            assert abs(sum(place[axis] for place in places) / weight - (size - 1) / 2) <= 0.5


def test_a_unit_takes_three_lines():
    assert lines_per_column(1000) == 3
    assert lines_per_column(1095) == 3
    assert lines_per_column(1100) == 4


@pytest.mark.parametrize("weights, message", [
    ((1, 2.5), "whole numbers"),
    ((1, 0), "whole numbers"),
    ((1, True), "whole numbers"),
    ((), "at least one group"),
    ((1, 1, 1), r"groups 1 \(weight 1\), 2 \(weight 1\) cannot be common-centroid in the 1 x 3 core"),
])
def test_bad_weights_fail(layout, weights, message):
    with pytest.raises(ValueError, match=message):
        mim_array(layout, "array", 1.0, 1.0, weights)


@pytest.mark.parametrize("w, l, message", [
    (0.995, 1.0, "width of at least 1.0 um"),
    (1.0, 0.9, "length of at least 1.0 um"),
    (1.002, 1.0, "off the 5 nm grid"),
])
def test_bad_units_fail(layout, w, l, message):
    with pytest.raises(ValueError, match=message):
        mim_array(layout, "array", w, l, WEIGHTS)


def test_too_many_groups_in_a_column_fail(layout):
    with pytest.raises(ValueError, match="room for only 3 bottom-plate lines"):
        mim_array(layout, "array", 1.0, 1.0, (2,) * 8)
    wider = mim_array(layout, "wider", 1.1, 1.1, (2,) * 8)
    assert wider.columns == 4 and off_grid(wider.cell) == []


def test_nets_must_differ(layout):
    with pytest.raises(ValueError, match="must all differ"):
        mim_array(layout, "array", 1.0, 1.0, (1, 1), nets=("A", "VSS"))
