from pathlib import Path

import pytest

from ladcc import cells, tech
from ladcc.checks import capacitance
from ladcc.checks.capacitance import CapacitanceError

CASES = Path(__file__).resolve().parent / "cases"
OUTPUT = "No. of Data Rows : 1\nfarad = 2.246347e-14\n"


def test_extracted_group_matches_the_hand_calculation():
    cells.build(capacitance.CELL, capacitance.ROOT / "build" / "gds")
    measured, devices = capacitance.measure(capacitance.extract(capacitance.CELL))
    expected = capacitance.hand_capacitance(cells.MIM_ARRAY4["w"], cells.MIM_ARRAY4["l"], 8)
    assert abs(capacitance.compare(measured, expected)) < capacitance.TOLERANCE
    assert sum(device.m for device in devices) == 8
    assert {(device.w, device.l) for device in devices} == {(1.0, 1.0)}
    assert 20e-15 < measured < 25e-15


def test_hand_calculation_of_one_unit():
    # 2 fF/um2 over w and l each grown by 0.15 um
    assert capacitance.hand_capacitance(1.0, 1.0, 1) == pytest.approx(2e-15 * 1.15 * 1.15, rel=1e-9)
    assert capacitance.hand_capacitance(2.0, 2.0, 1) == pytest.approx(9.245e-15, rel=1e-9)
    assert capacitance.hand_capacitance(1.0, 1.0, 8) == pytest.approx(8 * 2.645e-15, rel=1e-9)


@pytest.mark.parametrize("ratio", [1.1001, 0.8999])
def test_just_past_the_tolerance_fails(ratio):
    with pytest.raises(CapacitanceError, match="from the hand calculation"):
        capacitance.compare(21e-15 * ratio, 21e-15)


@pytest.mark.parametrize("ratio", [1.0999, 0.9001])
def test_just_inside_the_tolerance_passes(ratio):
    assert capacitance.compare(21e-15 * ratio, 21e-15) == pytest.approx(ratio - 1)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(CapacitanceError, match="no extracted netlist"):
        capacitance.measure(tmp_path / "mim_array4.spice", folder=tmp_path)


@pytest.mark.parametrize("case, message", [
    ("mim_no_subckt.spice", "0 subcircuits mim_array4"),
    ("mim_no_devices.spice", "no sky130_fd_pr__cap_mim_m3_1 device between TOP and B4"),
    ("mim_swapped.spice", "2 sky130_fd_pr__cap_mim_m3_1 devices have their top plate on B4"),
    ("mim_garbled.spice", "cannot read the line 'R0 TOP B4 1k'"),
    ("mim_bad_size.spice", "cannot read 'one'"),
    ("mim_no_ends.spice", "has no .ends"),
])
def test_garbled_netlist_fails(tmp_path, case, message):
    with pytest.raises(CapacitanceError, match=message):
        capacitance.measure(CASES / case, folder=tmp_path)


def test_netlist_values_are_read():
    _, devices = capacitance.read_netlist(CASES / "mim_swapped.spice", group="B3")
    assert devices == [capacitance.Mim("TOP", "B3", 1.0, 1.0, 1.0)]
    assert capacitance._number("1.5f", "") == pytest.approx(1.5e-15)


def test_ngspice_error_fails(tmp_path):
    netlist = tmp_path / "mim_array4.spice"
    netlist.write_text(".subckt mim_array4 TOP B4\nX0 TOP B4 sky130_fd_pr__cap_mim_m3_1 l=1 w=1\n.ends\n")
    with pytest.raises(CapacitanceError, match="ngspice"):
        capacitance.measure(netlist, library=tmp_path / "nokit.lib.spice", folder=tmp_path)


@pytest.mark.parametrize("output, message", [
    ("", "0 capacitance lines"),
    (OUTPUT.replace("2.246347e-14", "twenty"), "cannot read"),
    (OUTPUT + OUTPUT, "2 capacitance lines"),
    (OUTPUT.replace("2.246347e-14", "-2.246347e-14"), "capacitance of"),
    (OUTPUT + "Error: no such vector farad\n", "no such vector"),
])
def test_unparsed_output_fails(output, message):
    with pytest.raises(CapacitanceError, match=message):
        capacitance.read_farads(output)


def test_output_is_read():
    assert capacitance.read_farads(OUTPUT) == 2.246347e-14


def test_missing_kit_fails():
    with pytest.raises(RuntimeError, match="nokit"):
        capacitance.hand_capacitance(1.0, 1.0, 8, kit=tech.kit_dir("nokit"))


def test_missing_model_file_fails(tmp_path):
    with pytest.raises(RuntimeError, match="missing kit file"):
        capacitance.hand_capacitance(1.0, 1.0, 8, kit=tmp_path)
