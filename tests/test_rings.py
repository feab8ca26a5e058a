import re
from pathlib import Path

import pytest

from cases import ring_cases as cases
from ladcc import cells, tech
from ladcc.checks import rings
from ladcc.checks.rings import RingError

PASSING = [cases.ptap_ring, cases.nwell_ring, cases.two_devices, cases.nested, cases.nested_wells, cases.edge_exact]

# case, args, failing devices, reason given for each
FAILING = [
    (cases.tap_gap, (), 2, "NMOS gate at (0.540, 0.500) um lies in no closed p-tap ring"),
    (cases.implant_gap, (), 2, "lies in no closed p-tap ring"),
    (cases.metal_only, (), 2, "lies in no closed p-tap ring"),
    (cases.wrong_kind, (), 2, "NMOS gate at (0.540, 0.500) um lies in an n-well"),
    (cases.wrong_kind_pmos, (), 2, "PMOS gate at (0.540, 0.500) um lies in no closed n-tap ring on its n-well"),
    (cases.outside, (), 2, "lies in no closed p-tap ring"),
    (cases.part_of_device, (), 2, "lies in no closed p-tap ring"),
    (cases.other_well, (), 2, "lies in no closed n-tap ring on its n-well"),
    (cases.edge_past, ("left",), 1, "NMOS gate at (0.540, 0.500) um lies in no closed p-tap ring"),
    (cases.edge_past, ("top",), 1, "NMOS gate at (0.540, 0.500) um lies in no closed p-tap ring"),
    (cases.no_implant, (), 1, "gate at (0.750, 0.500) um has neither nsdm nor psdm alone over it"),
    (cases.resistor_outside, (), 4, "resistor body at"),
]


def name(case):
    return case.__name__


@pytest.mark.parametrize("case", PASSING, ids=name)
def test_closed_rings_of_the_right_kind_pass(tmp_path, case):
    result = rings.check(cases.write(case, tmp_path))
    assert result.failures == []
    assert result.summary().endswith("all in closed rings of their kind")


@pytest.mark.parametrize("case, args, count, reason", FAILING, ids=lambda value: name(value) if callable(value) else None)
def test_open_or_missing_rings_fail(tmp_path, case, args, count, reason):
    result = rings.check(cases.write(case, tmp_path, *args))
    assert len(result.failures) == count
    assert all(reason.split(" um ")[-1] in line for line in result.failures)
    assert any(reason in line for line in result.failures)


def positions(result):
    return [line.split(" um ")[0] for line in result.failures]


def test_only_the_stray_device_fails(tmp_path):
    result = rings.check(cases.write(cases.outside, tmp_path))
    assert positions(result) == ["NMOS gate at (4.400, 0.500)", "NMOS gate at (5.190, 0.500)"]
    assert result.counts == {"NMOS gate": 4}


def test_part_of_a_device_fails_the_crossed_and_the_outer_finger(tmp_path):
    result = rings.check(cases.write(cases.part_of_device, tmp_path))
    assert positions(result) == ["NMOS gate at (2.120, 0.500)", "NMOS gate at (2.910, 0.500)"]


# the cells that make rings names as bare
BARE = re.search(r"^RING_BARE =(.*)$", (Path(__file__).resolve().parent.parent / "Makefile").read_text(), re.M).group(1).split()


@pytest.mark.parametrize("cell", sorted(cells.CELLS))
def test_every_test_cell_passes(tmp_path, cell):
    result = rings.check(cells.build(cell, tmp_path), BARE)
    assert result.failures == []
    assert (sum(result.counts.values()) == 0) == (cell in BARE)


def test_the_bare_list_names_test_cells():
    assert BARE and set(BARE) <= set(cells.CELLS)


def test_resistor_bodies_are_checked_like_gates(tmp_path):
    result = rings.check(cells.build("res_xhigh70", tmp_path))
    assert result.counts == {"resistor body": 6}


def test_bare_cell_without_devices_passes(tmp_path):
    result = rings.check(cases.write(cases.ring_only, tmp_path), {"ring_only"})
    assert result.passed
    assert result.summary() == "rings: ring_only: holds no transistor gate and no resistor body, as listed"


def test_bare_cell_with_a_transistor_fails(tmp_path):
    result = rings.check(cases.write(cases.ptap_ring, tmp_path), {"ptap_ring"})
    assert len(result.failures) == 2
    assert all(line.endswith("in a cell listed as holding no transistor") for line in result.failures)


@pytest.mark.parametrize("case, message", [
    (cases.ring_only, "holds no transistor gate and no resistor body"),
    (cases.two_tops, r"2 top cells \(ptap_ring, stray\)"),
    (cases.no_top, r"0 top cells \(none\)"),
])
def test_layouts_the_check_cannot_judge_fail(tmp_path, case, message):
    with pytest.raises(RingError, match=message):
        rings.check(cases.write(case, tmp_path))


def test_missing_file_fails(tmp_path):
    with pytest.raises(RingError, match="no such GDS file"):
        rings.check(tmp_path / "missing.gds")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("mirror_n12\n")
    with pytest.raises(RingError, match="not a GDS file"):
        rings.check(path)


def test_truncated_file_fails(tmp_path):
    whole = cases.write(cases.ptap_ring, tmp_path).read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[:len(whole) // 2])
    with pytest.raises(RingError, match="cannot read"):
        rings.check(path)


def test_layer_map_without_tap_fails(tmp_path):
    layers = {key: value for key, value in tech.LAYERS.items() if key != "tap"}
    with pytest.raises(RingError, match="the layer map has no tap layer"):
        rings.check(cases.write(cases.ptap_ring, tmp_path), layers=layers)


def test_command_line(tmp_path, capsys):
    good, bad = cases.write(cases.ptap_ring, tmp_path), cases.write(cases.tap_gap, tmp_path)
    assert rings.main([str(good)]) == 0
    assert capsys.readouterr().out == "rings: ptap_ring: 2 NMOS gates, all in closed rings of their kind\n"
    assert rings.main([str(good), str(bad)]) == 1
    assert "rings: tap_gap: NMOS gate at (0.540, 0.500) um lies in no closed p-tap ring\n" in capsys.readouterr().out


@pytest.mark.parametrize("argv", [["{folder}/*.gds"], ["{good}", "--bare", "mim_array4"], ["{good}", "{folder}/missing.gds"]])
def test_command_line_that_cannot_run_fails(tmp_path, capsys, argv):
    good = cases.write(cases.ptap_ring, tmp_path)
    folder = tmp_path / "empty"
    assert rings.main([arg.format(folder=folder, good=good) for arg in argv]) == 2
    assert capsys.readouterr().err.startswith("rings: ")
