import klayout.db as kdb
import pytest

from conftest import off_grid, region
from ladcc.primitives.mirror import centroid_offset, interdigitate, mirror


@pytest.mark.parametrize("ratio, pattern", [
    ((1, 2), "BAB"),
    ((2, 1), "ABA"),
    ((1, 1), "AB"),
    ((2, 2), "ABBA"),
    ((2, 4), "BABBAB"),
    ((4, 2), "ABAABA"),
])
def test_pattern(ratio, pattern):
    assert interdigitate(*ratio) == pattern


@pytest.mark.parametrize("inputs, outputs", [(3, 5), (5, 3), (1, 7), (6, 6)])
def test_pattern_counts(inputs, outputs):
    pattern = interdigitate(inputs, outputs)
    assert pattern.count("A") == inputs and pattern.count("B") == outputs


RATIOS = [(inputs, outputs) for inputs in range(1, 9) for outputs in range(1, 9)]


@pytest.mark.parametrize("inputs, outputs", [ratio for ratio in RATIOS if ratio[0] % 2 == 0 or ratio[1] % 2 == 0])
def test_centroids_coincide_where_the_counts_allow(inputs, outputs):
    assert centroid_offset(interdigitate(inputs, outputs)) == 0


# odd:odd ratios cannot be centred, and sit at the least offset that their counts allow
@pytest.mark.parametrize("inputs, outputs", [ratio for ratio in RATIOS if ratio[0] % 2 and ratio[1] % 2])
def test_odd_ratios_stay_at_the_least_offset(inputs, outputs):
    assert abs(centroid_offset(interdigitate(inputs, outputs))) == pytest.approx(0.5 / inputs + 0.5 / outputs)


def test_centroid_offset_sign():
    assert centroid_offset("AAB") == pytest.approx(-1.5)
    assert centroid_offset("BAA") == pytest.approx(1.5)


@pytest.mark.parametrize("ratio", [(1, 2), (2, 2), (2, 1)])
def test_drawn_drains_share_a_centroid(layout, ratio):
    row = mirror(layout, "mirror", "nfet_01v8_lvt", 1.0, 0.5, ratio).row

    def centre(net):
        boxes = [row.stripes[index] for index, region_net in enumerate(row.regions) if region_net == net]
        return sum(box.x1 + box.x2 for box in boxes) / (2 * len(boxes))

    assert centre("IN") == pytest.approx(centre("OUT"), abs=2.5)


@pytest.mark.parametrize("ratio", [(0, 2), (2, 0), (1.5, 2), (-1, 1), (True, 1)])
def test_invalid_ratio_raises(ratio):
    with pytest.raises(ValueError, match="whole number of units"):
        interdigitate(*ratio)


@pytest.mark.parametrize("device, ratio, rail", [("nfet_01v8_lvt", (1, 2), "VSS"), ("pfet_01v8_lvt", (2, 1), "VDD")])
def test_drawn_units_and_dummies(layout, device, ratio, rail):
    built = mirror(layout, "mirror", device, 2.0, 0.5, ratio, rail=rail)
    row = built.row
    units = ratio[0] + ratio[1]
    assert built.pattern == "D" + interdigitate(*ratio) + "D"
    assert len(row.gates) == 2 * units + 2
    assert row.gates[0] == row.gates[-1] == rail
    assert set(row.gates[1:-1]) == {"IN"}
    assert row.regions[:2] == [rail, rail] and row.regions[-2:] == [rail, rail]
    assert row.regions.count("IN") == ratio[0] and row.regions.count("OUT") == ratio[1]
    gates = region(row.cell, "poly") & region(row.cell, "diff")
    assert gates.count() == 2 * units + 2
    assert off_grid(row.cell) == []


def test_dummies_tie_to_the_rail_bus(layout):
    row = mirror(layout, "mirror", "nfet_01v8_lvt", 2.0, 0.5, (1, 2)).row
    assert row.buses["VSS"][0] == "bottom"
    assert row.buses["IN"][0] == "top" and row.buses["OUT"][0] == "top"
    poly = region(row.cell, "poly")
    last = len(row.gates) - 1

    def piece(index):
        return poly.interacting(kdb.Region(row.gate_box(index).to_kdb()))

    assert (piece(0) ^ piece(last)).is_empty()
    assert not (piece(0) ^ piece(1)).is_empty()
    assert (piece(1) ^ piece(last - 1)).is_empty()


def test_cascode_units_are_stacked_in_place(layout):
    row = mirror(layout, "mirror", "nfet_01v8_lvt", 2.0, 0.5, (1, 2), cascode="VC").row
    assert row.gates[0] == row.gates[-1] == "VSS"
    units = [row.gates[index:index + 4] for index in range(1, len(row.gates) - 1, 4)]
    assert units == [["IN", "VC", "VC", "IN"]] * 3
    assert row.regions.count("MID_IN") == 2 and row.regions.count("MID_OUT") == 4
    assert row.regions.count("IN") == 1 and row.regions.count("OUT") == 2
    assert row.buses["VC"][0] == "bottom" and row.buses["IN"][0] == "top"
    gates = region(row.cell, "poly") & region(row.cell, "diff")
    assert gates.count() == 4 * 3 + 2
    assert off_grid(row.cell) == []


def test_cascode_strap_leaves_the_dummies_apart(layout):
    row = mirror(layout, "mirror", "nfet_01v8_lvt", 2.0, 0.5, (1, 1), cascode="VC").row
    poly = region(row.cell, "poly")
    last = len(row.gates) - 1

    def piece(index):
        return poly.interacting(kdb.Region(row.gate_box(index).to_kdb()))

    assert piece(0).count() == piece(last).count() == piece(2).count() == 1
    assert not piece(0).interacting(piece(2)).count()
    assert not piece(last).interacting(piece(2)).count()
    assert (piece(1) ^ piece(4)).is_empty()


def test_cascode_needs_distinct_nets(layout):
    with pytest.raises(ValueError, match="six distinct nets"):
        mirror(layout, "mirror", "nfet_01v8_lvt", 2.0, 0.5, (1, 1), cascode="VSS")
