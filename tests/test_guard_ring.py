import klayout.db as kdb
import pytest

from conftest import off_grid, region
from ladcc.primitives.guard_ring import guard_ring
from ladcc.primitives.shapes import Box

HOLE = Box(0, 0, 6000, 4000)


def ring(layout, kind, net="VSS", hole=HOLE):
    cell = layout.create_cell("ring")
    return cell, guard_ring(cell, kind, hole, net)


def closed(found, hole):
    polygons = list(found.each())
    if len(polygons) != 1 or polygons[0].holes() != 1:
        return False
    inside = kdb.Polygon(list(polygons[0].each_point_hole(0))).bbox()
    return inside.contains(hole.to_kdb().p1) and inside.contains(hole.to_kdb().p2)


@pytest.mark.parametrize("kind", ["ptap", "nwell"])
def test_ring_is_closed_on_every_layer(layout, kind):
    cell, _ = ring(layout, kind)
    for name in ("tap", "li", "met1"):
        assert closed(region(cell, name), HOLE), name


@pytest.mark.parametrize("kind", ["ptap", "nwell"])
def test_contacts_sit_inside_their_layers(layout, kind):
    cell, _ = ring(layout, kind)
    assert (region(cell, "licon") - region(cell, "tap")).is_empty()
    assert (region(cell, "mcon") - region(cell, "li")).is_empty()
    assert (region(cell, "mcon") - region(cell, "met1")).is_empty()
    assert region(cell, "licon").count() >= 40
    assert region(cell, "mcon").count() >= 40


def test_ptap_ring_implant(layout):
    cell, _ = ring(layout, "ptap")
    assert (region(cell, "tap") - region(cell, "psdm")).is_empty()
    assert region(cell, "nsdm").is_empty() and region(cell, "nwell").is_empty()


def test_nwell_ring_fills_its_well(layout):
    cell, built = ring(layout, "nwell", net="X")
    assert (region(cell, "tap") - region(cell, "nsdm")).is_empty()
    well = region(cell, "nwell")
    assert (kdb.Region(built.outer.grow(180).to_kdb()) - well).is_empty()
    assert built.net == "X"


@pytest.mark.parametrize("kind", ["ptap", "nwell"])
def test_ring_on_grid(layout, kind):
    cell, _ = ring(layout, kind, hole=Box(-1235, 40, 7005, 2315))
    assert off_grid(cell) == []


def test_unknown_kind_raises(layout):
    with pytest.raises(ValueError, match="unknown ring kind"):
        ring(layout, "deep_nwell")


def test_off_grid_hole_raises(layout):
    with pytest.raises(ValueError, match="off the 5 nm grid"):
        ring(layout, "ptap", hole=Box(0, 0, 1002, 1000))


def test_empty_hole_raises(layout):
    with pytest.raises(ValueError, match="positive size"):
        ring(layout, "ptap", hole=Box(0, 0, 0, 1000))


def test_an_open_frame_is_not_closed():
    frame = kdb.Region(HOLE.grow(400).to_kdb()) - kdb.Region(HOLE.to_kdb()) - kdb.Region(kdb.Box(3000, -500, 3100, 0))
    assert not closed(frame.merged(), HOLE)
