from pathlib import Path

import pytest

from ladcc import tech
from ladcc.checks import resistance
from ladcc.studies import collect, tempco
from ladcc.studies.tempco import TempcoError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
LIMITS = ROOT / "signoff" / "ladcc.limits.toml"
CELL = ROOT / "doc" / "studies" / "bias" / "bias_tr.spice"


def output(flat, emulated, rtc="1.18171", bench="tr_op", corner="ss_cold"):
    return collect.parse(f"{bench} {corner} rtc=1.0: ib_ua=40, r_ohm={flat}\n{bench} {corner} rtc={rtc}: ib_ua=32, r_ohm={emulated}\n")


def hand(body, corner=("ss", "high", -40.0)):
    return tempco.hand_resistance(1.41, 8.2, *corner, body=body)


def test_body_factor_at_ss_cold():
    # tc1 = -1.47e-3 - 5e-7 x 2300, 65 K below tnom
    expected = 1 + (-1.47e-3 - 5e-7 * 2300) * -65 + 2.7e-6 * 65 ** 2
    assert tempco.body_factor("ss", "high", -40) == pytest.approx(expected, rel=1e-12)
    assert expected == pytest.approx(1.18171, abs=1e-5)


def test_factors_of_every_corner():
    found = dict(tempco.factors(LIMITS))
    assert len(found) == 9
    assert found["tt"] == pytest.approx(0.99507, abs=1e-5)
    assert all(found[name] > 1.16 for name in found if name.endswith("cold"))
    assert all(found[name] < 0.88 for name in found if name.endswith("hot"))
    assert found["ss_cold"] > found["sf_cold"] > found["ff_cold"]


def test_hand_value_at_tnom_matches_the_resistance_check():
    flat = tempco.hand_resistance(0.69, 5.58, "tt", "typ", 25.0, body=False)
    assert tempco.hand_resistance(0.69, 5.58, "tt", "typ", 25.0) == pytest.approx(flat, rel=1e-12)
    assert flat == pytest.approx(resistance.hand_resistance(0.69, 5.58, 1), rel=1e-12)


def test_resistor_corner_moves_the_sheet_resistance():
    assert hand(False, ("ss", "high", 27.0)) / hand(False, ("ss", "typ", 27.0)) == pytest.approx(1.15, rel=0.01)
    assert hand(False, ("ff", "low", 27.0)) < hand(False, ("ff", "typ", 27.0))


def test_check_passes_on_the_hand_values():
    rows = tempco.check(output(hand(False), hand(True)), "tr_op", "ss_cold", CELL, LIMITS)
    assert [round(error, 9) for *_, error in rows[:2]] == [0, 0]
    assert rows[2][4] == pytest.approx(1 / 1.18 - 1, abs=0.01)


def test_wrong_sign_of_the_coefficient_fails():
    reversed_body = hand(True) - 2 * (hand(True) - hand(False))
    with pytest.raises(TempcoError, match="from the hand calculation"):
        tempco.check(output(hand(False), reversed_body), "tr_op", "ss_cold", CELL, LIMITS)


def test_kit_model_with_a_coefficient_fails():
    with pytest.raises(TempcoError, match="from the hand calculation"):
        tempco.check(output(hand(True), hand(True)), "tr_op", "ss_cold", CELL, LIMITS)


@pytest.mark.parametrize("ratio", [1.0101, 0.9899])
def test_just_past_the_band_fails(ratio):
    with pytest.raises(TempcoError, match="from the hand calculation"):
        tempco.compare(16500 * ratio, 16500)


@pytest.mark.parametrize("ratio", [1.0099, 0.9901])
def test_just_inside_the_band_passes(ratio):
    assert tempco.compare(16500 * ratio, 16500) == pytest.approx(ratio - 1)


def test_run_with_another_factor_fails():
    with pytest.raises(TempcoError, match="0 records of tr_op at ss_cold with rtc=1.18171"):
        tempco.check(output(hand(False), hand(True), rtc="1.17196"), "tr_op", "ss_cold", CELL, LIMITS)


def test_missing_corner_or_bench_fails():
    with pytest.raises(TempcoError, match="0 records of tr_op at ss_cold"):
        tempco.check(output(hand(False), hand(True), corner="sf_cold"), "tr_op", "ss_cold", CELL, LIMITS)
    with pytest.raises(TempcoError, match="no corner nocorner"):
        tempco.check(output(hand(False), hand(True)), "tr_op", "nocorner", CELL, LIMITS)


def test_twice_printed_run_fails():
    records = output(hand(False), hand(True)) + output(hand(False), hand(True))
    with pytest.raises(TempcoError, match="2 records"):
        tempco.check(records, "tr_op", "ss_cold", CELL, LIMITS)


def test_run_without_resistance_fails():
    records = collect.parse("tr_op ss_cold rtc=1.0: ib_ua=40\n")
    with pytest.raises(TempcoError, match="printed no r_ohm"):
        tempco.simulated(records, "tr_op", "ss_cold", 1.0)


def test_cell_resistor_is_read():
    assert tempco.cell_resistor(CELL) == (1.41, 8.2)


@pytest.mark.parametrize("case, message", [
    ("tempco_two_resistors.spice", "holds 2 res_xhigh_po"),
    ("tempco_fixed_length.spice", "holds 0 res_xhigh_po"),
    ("absent.spice", "no cell file"),
])
def test_unreadable_cell_fails(case, message):
    with pytest.raises(TempcoError, match=message):
        tempco.cell_resistor(CASES / case)


@pytest.mark.parametrize("case, message", [
    ("res_model_no_head.spice", "no .model resbody"),
    ("tempco_no_tc2.spice", "no .model resbody with tc1, tc2 and tnom"),
    ("absent.spice", "missing kit file"),
])
def test_model_without_coefficients_fails(case, message):
    with pytest.raises(TempcoError, match=message):
        tempco.temperature_cards(CASES / case)


@pytest.mark.parametrize("text, message", [
    ("[[corner]]\nname = 'tt'\nprocess = 'tt'\n", "lacks its name, process or temp"),
    ("[[corner]\nname = 'tt'\n", "ladcc_limits.toml"),
    ("kind = 'analog'\n", "has no"),
])
def test_garbled_limits_fail(tmp_path, text, message):
    path = tmp_path / "ladcc_limits.toml"
    path.write_text(text)
    with pytest.raises(TempcoError, match=message):
        tempco.corners(path)


def test_missing_limits_fail(tmp_path):
    with pytest.raises(TempcoError, match="no limits file"):
        tempco.corners(tmp_path / "none.toml")


def test_unknown_resistor_corner_fails():
    with pytest.raises(TempcoError, match="unknown resistor corner 'nominal'"):
        tempco.corner_parameters("tt", "nominal")


def test_missing_kit_fails():
    with pytest.raises(RuntimeError, match="nokit"):
        tempco.body_factor("tt", "typ", 27.0, kit=tech.kit_dir("nokit"))


def test_factors_command(capsys):
    assert tempco.main(["factors", str(LIMITS)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 9 and lines[1] == "ss_cold 1.18171"


def test_check_command_fails_without_output(tmp_path, capsys):
    arguments = ["check", str(tmp_path / "none.txt"), "--bench", "tr_op", "--corner", "ss_cold", "--cell", str(CELL),
                 "--limits", str(LIMITS), "--title", "t"]
    assert tempco.main(arguments) == 1
    assert "no file" in capsys.readouterr().err
