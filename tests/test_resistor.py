import klayout.db as kdb
import pytest

from conftest import off_grid, region
from ladcc import tech
from ladcc.primitives.resistor import head_length, resistor


def bodies(cell):
    return sorted((box.left, box.bottom, box.right, box.top) for box in (polygon.bbox() for polygon in region(cell, "poly_res").each()))


def connectivity(cell):
    """Probe for the net at a point of a layer, connected from li up to met2."""
    layout = cell.layout()
    extractor = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))
    layers = {name: extractor.make_layer(layout.layer(*tech.LAYERS[name]), name) for name in ("li", "mcon", "met1", "via", "met2")}
    for lower, cut, upper in (("li", "mcon", "met1"), ("met1", "via", "met2")):
        extractor.connect(layers[lower])
        extractor.connect(layers[lower], layers[cut])
        extractor.connect(layers[cut], layers[upper])
    extractor.connect(layers["met2"])
    extractor.extract_netlist()

    def probe(name, point):
        net = extractor.probe_net(layers[name], kdb.Point(*point))
        assert net is not None, (name, point)
        return net.cluster_id
    return probe


@pytest.mark.parametrize("segments", [1, 2, 3, 4])
def test_bars_are_equal_and_counted(layout, segments):
    block = resistor(layout, "res", 0.69, 5.58, segments)
    found = bodies(block.cell)
    assert len(found) == segments + 2
    assert {(right - left, top - bottom) for left, bottom, right, top in found} == {(690, 5580)}
    assert block.segments == segments and block.w == 690 and block.l == 5580


@pytest.mark.parametrize("w", tech.RESISTORS["res_xhigh_po"]["widths"])
def test_every_extracted_width(layout, w):
    block = resistor(layout, "res", w, 2.0, 2)
    assert {right - left for left, _, right, _ in bodies(block.cell)} == {tech.nm(w)}
    assert block.model == f"sky130_fd_pr__res_xhigh_po_{w:.2f}".replace(".", "p")
    assert off_grid(block.cell) == []


def test_dummies_sit_at_both_ends_on_the_ring_net(layout):
    block = resistor(layout, "res", 0.69, 5.58, 4, ends=("A", "B"), dummy="VSS")
    probe = connectivity(block.cell)
    bus = {net: probe("met2", box.center) for net, (side, box) in block.buses.items()}
    assert len(set(bus.values())) == 3
    for bar in (block.bars[0], block.bars[-1]):
        for y in (bar.y1 + 100, bar.y2 - 100):
            assert probe("li", (bar.center[0], y)) == bus["VSS"]
    assert probe("li", (block.bars[1].center[0], 100)) == bus["A"]
    assert probe("li", (block.bars[4].center[0], 100)) == bus["B"]


def test_segments_join_in_series_at_alternate_ends(layout):
    block = resistor(layout, "res", 0.69, 5.58, 4)
    probe = connectivity(block.cell)
    bottom = [probe("li", (bar.center[0], bar.y1 + 100)) for bar in block.bars]
    top = [probe("li", (bar.center[0], bar.y2 - 100)) for bar in block.bars]
    nodes = [bottom[1], top[1], bottom[2], top[3], bottom[4]]
    assert top[1] == top[2] and bottom[2] == bottom[3] and top[3] == top[4]
    assert len(set(nodes)) == 5
    assert bottom[1] == probe("met2", block.buses["A"][1].center)
    assert bottom[4] == probe("met2", block.buses["B"][1].center)


def test_odd_count_ends_on_top(layout):
    block = resistor(layout, "res", 0.35, 1.0, 3)
    assert block.buses["B"][0] == "top"
    assert block.buses["A"][0] == block.buses["VSS"][0] == "bottom"
    probe = connectivity(block.cell)
    last = block.bars[3]
    assert probe("li", (last.center[0], last.y2 - 100)) == probe("met2", block.buses["B"][1].center)


def test_heads_hold_the_slot_contacts(layout):
    block = resistor(layout, "res", 0.69, 5.58, 2)
    slots = [polygon.bbox() for polygon in region(block.cell, "licon").each()]
    assert len(slots) == 2 * len(block.bars)
    assert {(box.width(), box.height()) for box in slots} == {(190, 2000)}
    assert (region(block.cell, "licon") - region(block.cell, "poly")).is_empty()
    assert (region(block.cell, "licon") & region(block.cell, "poly_res")).is_empty()
    assert block.bars[0].height == 2 * head_length() + 5580


def test_implants_cover_the_array(layout):
    block = resistor(layout, "res", 0.35, 0.5, 1)
    poly = region(block.cell, "poly")
    assert (poly.sized(tech.rule_nm("rpm.4")) - region(block.cell, "psdm")).is_empty()
    assert (poly.sized(tech.rule_nm("rpm.3")) - region(block.cell, "urpm")).is_empty()
    urpm = region(block.cell, "urpm").bbox()
    assert min(urpm.width(), urpm.height()) >= tech.rule_nm("urpm.1a")


@pytest.mark.parametrize("w, l, segments, message", [
    (0.5, 5.0, 2, "only at widths"),
    (0.70, 5.0, 2, "only at widths"),
    (0.69, 0.45, 2, "at least 0.5"),
    (0.69, 5.003, 2, "off the 5 nm grid"),
    (0.69, 5.0, 0, "whole number of segments"),
    (0.69, 5.0, 2.5, "whole number of segments"),
    (0.69, 5.0, True, "whole number of segments"),
])
def test_bad_sizes_raise(layout, w, l, segments, message):
    with pytest.raises(ValueError, match=message):
        resistor(layout, "res", w, l, segments)


def test_nets_must_differ(layout):
    with pytest.raises(ValueError, match="three different nets"):
        resistor(layout, "res", 0.69, 5.0, 2, ends=("A", "VSS"), dummy="VSS")
