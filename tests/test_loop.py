from pathlib import Path

import pytest

from benches import loop
from benches.loop import LoopError

CASES = Path(__file__).resolve().parent / "cases"


def single(phase_at_crossing):
    # |T| falls through 1 exactly halfway between 1 and 10 MHz in log terms
    return [(1e6, 2.0, phase_at_crossing + 10), (1e7, 0.5, phase_at_crossing - 10)]


@pytest.mark.parametrize("phase, expected", [(-125.1, 54.9), (-124.9, 55.1)])
def test_margin_just_past_55_degrees(phase, expected):
    least, frequency, count = loop.worst(single(phase))
    assert least == pytest.approx(expected, abs=1e-9)
    assert frequency == pytest.approx(10 ** 6.5)
    assert count == 1


def test_two_crossings_keep_the_worst():
    least, frequency, count = loop.worst(loop.read(CASES / "loop_two_crossings.txt"))
    assert count == 3
    assert least == pytest.approx(43.06, abs=0.01)
    assert 1e7 < frequency < 1e8


@pytest.mark.parametrize("first, second", [(-100.0, -140.0), (-140.0, -100.0)])
def test_worst_crossing_in_both_orders(first, second):
    rows = [(1e5, 2.0, first), (1e6, 0.5, first), (1e7, 2.0, second), (1e8, 0.5, second)]
    least, frequency, _ = loop.worst(rows)
    assert least == pytest.approx(40.0)
    assert frequency == pytest.approx(10 ** 5.5 if first < second else 10 ** 7.5)


def test_loop_of_the_wrong_sign_reads_near_zero():
    assert loop.worst(single(175.0))[0] == pytest.approx(-5.0)
    assert loop.worst(single(-185.0))[0] == pytest.approx(-5.0)


def test_no_crossing_fails():
    with pytest.raises(LoopError, match="never crosses"):
        loop.worst([(1e6, 2.0, -90.0), (1e7, 1.5, -100.0)])


@pytest.mark.parametrize("name, message", [
    ("loop_garbled.txt", "cannot read"),
    ("absent.txt", "no file"),
    ("margins_netlist.spice", "does not start with the columns"),
])
def test_unreadable_data_fails(name, message):
    with pytest.raises(LoopError, match=message):
        loop.read(CASES / name)


def test_falling_frequency_fails(tmp_path):
    data = tmp_path / "loop.txt"
    data.write_text("frequency magnitude phase\n1e6 2 -90\n1e5 0.5 -100\n")
    with pytest.raises(LoopError, match="does not rise"):
        loop.read(data)


def test_main_prints_tagged_figures(capsys):
    assert loop.main([str(CASES / "loop_two_crossings.txt"), "--tag", "probe"]) == 0
    out = capsys.readouterr().out
    assert "pm_probe_deg = 43.0587" in out and "crossings_probe = 3" in out
    assert loop.main([str(CASES / "loop_garbled.txt")]) == 1
