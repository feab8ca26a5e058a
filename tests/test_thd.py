import math
import shutil
import subprocess
import sys

import pytest

from ladcc.checks.spice import ROOT
from benches import thd
from benches.thd import ThdError

CASES = ROOT / "tests" / "cases"
FREQUENCY = 4e6
STEP = 1e-9

# harmonic amplitudes of tests/cases/thd_known.spice over its 0.25 V fundamental
KNOWN = {2: 5e-3, 3: 4e-3, 5: 6e-3}


def record(harmonics, periods=6, offset=0.0, step=STEP, frequency=FREQUENCY, points=None):
    """Rows of a sine of 1 V plus harmonics {order: amplitude}, each with its own phase."""
    count = points if points is not None else round(periods / frequency / step) + 1
    rows = []
    for n in range(count):
        time = n * step
        angle = 2 * math.pi * frequency * time
        value = offset + math.sin(angle)
        for order, size in harmonics.items():
            value += size * math.cos(order * angle + 0.3 * order)
        rows.append((time, value))
    return rows


def figures(rows, periods=4, highest=10, frequency=FREQUENCY):
    return thd.figures(thd.harmonics(thd.window(rows, frequency, periods), periods, highest))


def closed_form(harmonics):
    return 20 * math.log10(math.sqrt(sum(size ** 2 for size in harmonics.values())))


def write(path, rows):
    path.write_text(" time output\n" + "".join(f" {time:.10e} {value:.10e}\n" for time, value in rows))
    return path


# synthetic records

def test_known_harmonic_sum():
    harmonics = {2: 0.01, 3: 0.02, 7: 0.005}
    result = figures(record(harmonics))
    assert result["thd_db"] == pytest.approx(closed_form(harmonics), abs=1e-6)
    assert result["h2_db"] == pytest.approx(-40.0, abs=1e-6)
    assert result["h3_db"] == pytest.approx(20 * math.log10(0.02), abs=1e-6)
    assert result["out_vpp"] == pytest.approx(2.0, rel=1e-9)


def test_offset_does_not_count():
    harmonics = {2: 0.01, 3: 0.003}
    plain = figures(record(harmonics))
    for name, value in figures(record(harmonics, offset=0.75)).items():
        assert value == pytest.approx(plain[name], abs=1e-9), name


@pytest.mark.parametrize("highest, counted", [(10, False), (11, True)])
def test_harmonic_just_past_the_highest(highest, counted):
    harmonics = {2: 0.01, 11: 0.02}
    expected = closed_form(harmonics if counted else {2: 0.01})
    assert figures(record(harmonics), highest=highest)["thd_db"] == pytest.approx(expected, abs=1e-6)


def test_only_the_last_periods_count():
    clean = record({2: 0.01, 3: 0.003})
    settling = [(time, value + (0.2 * math.sin(4 * math.pi * FREQUENCY * time) if time < 2 / FREQUENCY else 0.0))
                for time, value in clean]
    assert figures(settling) == pytest.approx(figures(clean), abs=1e-9)
    assert figures(settling, periods=6)["thd_db"] > figures(clean)["thd_db"] + 10


@pytest.mark.parametrize("shift, passes", [(0.9e-3, True), (1.1e-3, False)])
def test_step_just_past_the_tolerance(shift, passes):
    rows = record({2: 0.01})
    rows[300] = (rows[300][0] + shift * STEP, rows[300][1])
    if passes:
        figures(rows)
    else:
        with pytest.raises(ThdError, match="not uniform"):
            figures(rows)


@pytest.mark.parametrize("missing, passes", [(0, True), (1, False)])
def test_record_just_short_of_the_window(missing, passes):
    needed = round(4 / FREQUENCY / STEP)
    rows = record({2: 0.01}, points=needed - missing)
    if passes:
        assert figures(rows)["h2_db"] == pytest.approx(-40.0, abs=1e-6)
    else:
        with pytest.raises(ThdError, match="fewer than the 1000"):
            figures(rows)


@pytest.mark.parametrize("off, passes", [(0.009, True), (0.011, False)])
def test_window_just_off_a_whole_number_of_steps(off, passes):
    frequency = 4 / ((1000 + off) * STEP)
    rows = record({}, frequency=frequency)
    if passes:
        figures(rows, frequency=frequency)
    else:
        with pytest.raises(ThdError, match="not a whole number"):
            figures(rows, frequency=frequency)


@pytest.mark.parametrize("highest, passes", [(3, True), (4, False)])
def test_harmonic_just_past_half_the_sample_rate(highest, passes):
    # eight points a period, so four periods hold 32 points and harmonic 4 sits at half the rate
    step = 1 / FREQUENCY / 8
    rows = record({2: 0.01}, step=step)
    if passes:
        assert figures(rows, highest=highest)["h2_db"] == pytest.approx(-40.0, abs=1e-6)
    else:
        with pytest.raises(ThdError, match="half the sample rate"):
            figures(rows, highest=highest)


@pytest.mark.parametrize("size, passes", [(2e-9, True), (0.5e-9, False)])
def test_fundamental_just_past_zero(size, passes):
    rows = [(time, 1.0 + size * (value - 1.0)) for time, value in record({2: 0.01}, offset=1.0)]
    if passes:
        assert figures(rows)["out_vpp"] == pytest.approx(2 * size, rel=1e-3)
    else:
        with pytest.raises(ThdError, match="zero amplitude"):
            figures(rows)


def test_silent_record_fails():
    with pytest.raises(ThdError, match="zero amplitude"):
        figures([(time, 0.0) for time, _ in record({})])


# unreadable input

@pytest.mark.parametrize("name, message", [
    ("thd_garbled.txt", "cannot read"),
    ("thd_nan.txt", "cannot read"),
    ("thd_three_columns.txt", "cannot read"),
    ("thd_falling.txt", "does not rise"),
    ("loop_two_crossings.txt", "does not start with the columns"),
    ("absent.txt", "no file"),
])
def test_unreadable_data_fails(name, message):
    with pytest.raises(ThdError, match=message):
        thd.read(CASES / name)


def test_main_prints_figures_and_fails_with_a_message(tmp_path, capsys):
    data = write(tmp_path / "thd_z.txt", record({2: 0.01, 3: 0.001}))
    assert thd.main([str(data)]) == 0
    out = capsys.readouterr().out
    assert "thd_db = -39.9568" in out and "h2_db = -40" in out and "out_vpp = 2" in out

    assert thd.main([str(CASES / "thd_garbled.txt")]) == 1
    assert capsys.readouterr().err.startswith("thd: ")
    assert thd.main([str(data), "--periods", "7"]) == 1
    assert "fewer than" in capsys.readouterr().err


@pytest.mark.parametrize("option", [["--harmonics", "2"], ["--periods", "0"], ["--frequency", "nan"]])
def test_bad_options_fail(tmp_path, option):
    data = write(tmp_path / "thd_z.txt", record({2: 0.01}))
    with pytest.raises(SystemExit) as stop:
        thd.main([str(data), *option])
    assert stop.value.code == 2


# closed form through ngspice

def test_known_deck_through_ngspice(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    run = subprocess.run([ngspice, "-b", str(CASES / "thd_known.spice")], cwd=tmp_path,
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr

    script = subprocess.run([sys.executable, "-m", "benches.thd", str(tmp_path / "thd_z.txt")], cwd=ROOT,
                            capture_output=True, text=True)
    assert script.returncode == 0, script.stderr
    result = {}
    for line in script.stdout.splitlines():
        name, value = line.split(" = ")
        result[name] = float(value)

    expected = closed_form(KNOWN)
    assert expected == pytest.approx(-41.14, abs=0.01)
    assert result["thd_db"] == pytest.approx(expected, abs=1.0)
    assert result["h2_db"] == pytest.approx(20 * math.log10(KNOWN[2]), abs=1.0)
    assert result["out_vpp"] == pytest.approx(0.5, abs=1e-3)

    # the case must catch the 2nd harmonic alone and dB of power taken as dB of amplitude
    assert abs(result["h2_db"] - expected) > 1.0
    assert abs(result["thd_db"] / 2 - expected) > 1.0
