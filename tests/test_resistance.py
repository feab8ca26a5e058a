from pathlib import Path

import pytest

from ladcc import cells, tech
from ladcc.checks import resistance
from ladcc.checks.resistance import ResistanceError

CASES = Path(__file__).resolve().parent / "cases"
OUTPUT = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nNo. of Data Rows : 1\nohm = 7.077747e+04\n"


def test_extracted_resistance_matches_the_hand_calculation():
    cells.build(resistance.CELL, resistance.ROOT / "build" / "gds")
    measured = resistance.measure(resistance.extract(resistance.CELL))
    expected = resistance.hand_resistance(**cells.RES_XHIGH70)
    assert abs(resistance.compare(measured, expected)) < resistance.TOLERANCE
    assert 65e3 < measured < 75e3


def test_step_load_extracts_to_its_hand_value():
    cells.build("res_load1k", resistance.ROOT / "build" / "gds")
    measured = resistance.measure(resistance.extract("res_load1k"), cell="res_load1k")
    expected = resistance.hand_resistance(**cells.RES_LOAD1K)
    assert abs(resistance.compare(measured, expected)) < resistance.TOLERANCE
    assert expected == pytest.approx(1001.6, abs=0.1)


def test_hand_calculation_of_one_segment():
    # 2 x 188.2 / (0.634 + 1.41) + 2000 x 5.5208 / 0.634 at tt
    assert resistance.hand_resistance(0.69, 5.58, 1) == pytest.approx(17599.92, abs=0.01)
    assert resistance.hand_resistance(0.69, 5.58, 4) == pytest.approx(4 * 17599.92, abs=0.05)


def test_narrow_bars_add_the_crowding_term():
    # weff of 0.294 um less 0.0672 x (0.69 - 0.35)
    assert resistance.hand_resistance(0.35, 2.0, 1) == pytest.approx(2 * 188.2 / 1.681152 + 2000 * 1.9408 / 0.271152, rel=1e-9)


@pytest.mark.parametrize("ratio", [1.0501, 0.9499])
def test_just_past_the_tolerance_fails(ratio):
    with pytest.raises(ResistanceError, match="from the hand calculation"):
        resistance.compare(70000 * ratio, 70000)


@pytest.mark.parametrize("ratio", [1.0499, 0.9501])
def test_just_inside_the_tolerance_passes(ratio):
    assert resistance.compare(70000 * ratio, 70000) == pytest.approx(ratio - 1)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ResistanceError, match="no extracted netlist"):
        resistance.measure(tmp_path / "res_xhigh70.spice", folder=tmp_path)


@pytest.mark.parametrize("case, message", [
    ("res_no_subckt.spice", "0 subcircuits res_xhigh70"),
    ("res_no_resistors.spice", "holds no sky130_fd_pr__res_xhigh_po"),
    ("res_no_ends.spice", "has no .ends"),
])
def test_garbled_netlist_fails(tmp_path, case, message):
    with pytest.raises(ResistanceError, match=message):
        resistance.measure(CASES / case, folder=tmp_path)


def test_ngspice_error_fails(tmp_path):
    netlist = tmp_path / "res_xhigh70.spice"
    netlist.write_text(".subckt res_xhigh70 A B VSS\nX0 A B VSS sky130_fd_pr__res_xhigh_po_0p69 l=5.58\n.ends\n")
    with pytest.raises(ResistanceError, match="ngspice"):
        resistance.measure(netlist, library=tmp_path / "nokit.lib.spice", folder=tmp_path)


@pytest.mark.parametrize("output, message", [
    ("", "0 resistance lines"),
    (OUTPUT.replace("ohm = 7.077747e+04", "ohm = seventy"), "cannot read"),
    (OUTPUT + OUTPUT, "2 resistance lines"),
    (OUTPUT.replace("7.077747e+04", "-7.077747e+04"), "resistance of"),
    (OUTPUT + "Error: no such vector ohm\n", "no such vector"),
])
def test_unparsed_output_fails(output, message):
    with pytest.raises(ResistanceError, match=message):
        resistance.read_ohms(output)


def test_output_is_read():
    assert resistance.read_ohms(OUTPUT) == 70777.47


def test_missing_kit_fails():
    with pytest.raises(RuntimeError, match="nokit"):
        resistance.hand_resistance(0.69, 5.58, 4, kit=tech.kit_dir("nokit"))


def test_missing_model_file_fails(tmp_path):
    with pytest.raises(ResistanceError, match="missing kit file"):
        resistance.hand_resistance(0.69, 5.58, 4, kit=tmp_path)


def test_missing_corner_fails():
    library = tech.kit_dir() / "libs.tech" / "combined" / "sky130.lib.spice"
    with pytest.raises(ResistanceError, match="no section nocorner"):
        resistance.kit_parameters(library, "nocorner")


@pytest.mark.parametrize("case, message", [
    ("res_model_no_head.spice", "parameter rhead is not defined"),
    ("res_model_garbled.spice", "cannot read the expression"),
])
def test_broken_model_fails(case, message):
    model = resistance.device_model(CASES / case, resistance.DEVICE)
    with pytest.raises(ResistanceError, match=message):
        resistance.segment_resistance(model, {}, 0.69, 5.58)


def test_model_without_the_subcircuit_fails():
    with pytest.raises(ResistanceError, match="no subcircuit sky130_fd_pr__res_xhigh_po"):
        resistance.device_model(CASES / "res_no_resistors.spice", resistance.DEVICE)
