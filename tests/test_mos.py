import pytest

from conftest import off_grid, region
from ladcc.primitives.mos import SOURCE_DRAIN, STRAP_GAP, finger_row, transistor


def gates(row):
    return list(region(row.cell, "poly").__and__(region(row.cell, "diff")).each())


@pytest.mark.parametrize("fingers", [1, 2, 3, 6])
def test_finger_count_and_size(layout, fingers):
    row = transistor(layout, "device", "nfet_01v8_lvt", 1.0, 0.5, fingers)
    found = sorted(gates(row), key=lambda polygon: polygon.bbox().left)
    assert len(found) == fingers
    for polygon in found:
        assert polygon.bbox().width() == 500
        assert polygon.bbox().height() == 1000
    assert [box.bbox().left for box in found] == [SOURCE_DRAIN + index * (SOURCE_DRAIN + 500) for index in range(fingers)]


def test_drains_up_sources_down(layout):
    row = transistor(layout, "device", "pfet_01v8_lvt", 2.0, 0.35, 4)
    assert row.buses["D"][0] == "top" and row.buses["G"][0] == "top"
    assert row.buses["S"][0] == "bottom"
    assert row.regions == ["S", "D", "S", "D", "S"]


def test_every_stripe_lands_on_its_own_bus(layout):
    row = transistor(layout, "device", "nfet_01v8_lvt", 0.42, 0.15, 3)
    for index, net in enumerate(row.regions):
        stripe, bus = row.stripes[index], row.buses[net][1]
        landed = [via for via in row.vias if stripe.x1 <= via.x1 and via.x2 <= stripe.x2 and bus.y1 <= via.y1 and via.y2 <= bus.y2]
        assert len(landed) == 1, (index, net)


def test_shapes_on_grid_after_snapping(layout):
    row = transistor(layout, "device", "nfet_01v8_lvt", 0.4213, 0.5021, 2)
    assert row.w == 420 and row.l == 500
    assert off_grid(row.cell) == []


def test_lvt_marker_and_implant_cover_diffusion(layout):
    row = transistor(layout, "device", "pfet_01v8_lvt", 1.0, 0.5, 2)
    diff = region(row.cell, "diff")
    assert (diff - region(row.cell, "lvtn")).is_empty()
    assert (diff - region(row.cell, "psdm")).is_empty()
    assert region(row.cell, "nsdm").is_empty()


@pytest.mark.parametrize("device, w, l, message", [
    ("pfet_01v8_lvt", 1.0, 0.3, "at least 0.35"),
    ("nfet_01v8_lvt", 0.3, 0.5, "W of at least 0.42"),
    ("nfet_01v8_lvt", 1.0, 0.1, "at least 0.15"),
    ("nfet_05v0_nvt", 1.0, 0.5, "unknown device"),
])
def test_invalid_size_raises(layout, device, w, l, message):
    with pytest.raises(ValueError, match=message):
        transistor(layout, "device", device, w, l, 2)


@pytest.mark.parametrize("fingers", [0, -1, 1.5])
def test_invalid_finger_count_raises(layout, fingers):
    with pytest.raises(ValueError, match="whole number of fingers"):
        transistor(layout, "device", "nfet_01v8_lvt", 1.0, 0.5, fingers)


def test_region_count_must_match(layout):
    with pytest.raises(ValueError, match="need 3 source and drain nets"):
        finger_row(layout, "row", "nfet_01v8_lvt", 1.0, 0.5, ["G", "G"], ["S", "D"])


def test_neighbouring_gates_of_two_nets_cannot_share_a_side(layout):
    with pytest.raises(ValueError, match="side by side on the top strap"):
        finger_row(layout, "row", "nfet_01v8_lvt", 1.0, 0.5, ["A", "B"], ["S", "D", "S"], up={"D"})


def test_a_net_split_by_another_gets_a_strap_per_run(layout):
    gates = ["S", "A", "B", "A", "S"]
    regions = ["S", "S", "D", "E", "D", "S"]
    row = finger_row(layout, "row", "nfet_01v8_lvt", 1.0, 0.5, gates, regions, up={"D", "E"}, gate_side={"B": "bottom"})
    pieces = list(region(row.cell, "poly").each())
    assert len(pieces) == 4
    below = [piece for piece in pieces if piece.bbox().bottom <= -STRAP_GAP]
    assert len(below) == 3
    assert region(row.cell, "npc").count() == 2


def test_native_markers_enclose_the_diffusion(layout):
    row = transistor(layout, "native", "nfet_03v3_nvt", 0.42, 0.5, 2)
    diff = region(row.cell, "diff")
    for marker, enclosure in [("nsdm", 0.125), ("lvtn", 0.18), ("hvntm", 0.185), ("hvi", 0.185), ("lvid", 0.1)]:
        grown = diff.sized(int(enclosure * 1000))
        assert (grown - region(row.cell, marker)).is_empty(), marker
    assert region(row.cell, "psdm").is_empty()


def test_lvt_rows_carry_no_thick_oxide(layout):
    row = transistor(layout, "device", "nfet_01v8_lvt", 1.0, 0.5, 2)
    for marker in ("hvi", "hvntm", "lvid"):
        assert region(row.cell, marker).is_empty(), marker


@pytest.mark.parametrize("l", [0.5, 0.9])
def test_native_length_at_the_ends_of_its_bins(layout, l):
    row = transistor(layout, "native", "nfet_03v3_nvt", 1.0, l, 1)
    assert row.l == int(l * 1000)


@pytest.mark.parametrize("l, message", [(0.45, "at least 0.5"), (0.95, "up to L = 0.9")])
def test_native_length_outside_its_bins_raises(layout, l, message):
    with pytest.raises(ValueError, match=message):
        transistor(layout, "native", "nfet_03v3_nvt", 1.0, l, 1)


def test_a_second_cell_of_the_same_name_is_refused(layout):
    transistor(layout, "device", "nfet_01v8_lvt", 1.0, 0.5, 1)
    with pytest.raises(ValueError, match="a cell named device exists already"):
        transistor(layout, "device", "nfet_01v8_lvt", 1.0, 0.5, 1)


@pytest.mark.parametrize("w", [0.42, 2.0])
def test_pfet_row_carries_its_own_well(layout, w):
    row = transistor(layout, "device", "pfet_01v8_lvt", w, 0.35, 2)
    well = region(row.cell, "nwell")
    assert (region(row.cell, "diff").sized(180) - well).is_empty()
    assert well.count() == 1 and min(well.bbox().width(), well.bbox().height()) >= 840


def test_a_caller_can_leave_the_well_out(layout):
    row = transistor(layout, "device", "pfet_01v8_lvt", 1.0, 0.35, 2, well=False)
    assert region(row.cell, "nwell").is_empty()


def test_nfet_row_has_no_well(layout):
    row = transistor(layout, "device", "nfet_01v8_lvt", 1.0, 0.5, 2)
    assert region(row.cell, "nwell").is_empty()
