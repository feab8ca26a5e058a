import math
import subprocess
import sys
from pathlib import Path

import pytest

from ladcc import budget

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
BAD_CASES = {
    "garbled": CASES / "budget_garbled.toml",
    "non_numeric": CASES / "budget_non_numeric.toml",
    "missing_key": CASES / "budget_missing_key.toml",
    "nan": CASES / "budget_nan.toml",
    "absent": CASES / "budget_absent.toml",
}


def run(*arguments):
    return subprocess.run(
        [sys.executable, "-m", "ladcc.budget", *map(str, arguments)],
        cwd=ROOT,
        capture_output=True,
        text=True,
    )


def spice_params(text):
    scale = {"m": 1e-3, "u": 1e-6}
    params = {}
    for line in text.splitlines():
        if not line.startswith(".param"):
            continue
        for assignment in line.split()[1:]:
            name, value = assignment.split("=")
            factor = scale.get(value[-1], 1.0)
            params[name] = float(value.rstrip("mu")) * factor
    return params


@pytest.fixture(scope="module")
def default():
    inputs, paper = budget.load()
    return budget.compute(inputs), paper


# paper against the default file

def test_default_file_passes(default):
    results, paper = default
    assert budget.check(results, paper) == []


# the paper rounds the full-scale power to 4 dBm where the exact value is
# 3.98 dBm, and the 0.1 dB tolerance absorbs the 0.02 dB that follows from it
@pytest.mark.parametrize(
    "name, printed",
    [
        ("dynamic_range_db", 83.05),
        ("p_max_dbv", -9.0),
        ("p_max_dbm", 4.0),
        ("n_q_dbm", -66.0),
        ("g_max_db", 46.55),
        ("g_min_db", 27.5),
        ("dynamic_gain_db", 19.05),
    ],
)
def test_figure_within_tolerance(default, name, printed):
    results, _ = default
    assert float(results[name]) == pytest.approx(printed, abs=0.1)


def test_full_scale_hand_calculation(default):
    results, _ = default
    dbv = 10 * math.log10((1 / (2 * math.sqrt(2))) ** 2)
    dbv_to_dbm = 10 * math.log10(1 / 50 / 1e-3)

    assert dbv == pytest.approx(-9.03, abs=0.01)
    assert dbv_to_dbm == pytest.approx(13.01, abs=0.01)
    assert float(results["p_max_dbv"]) == pytest.approx(dbv, abs=0.01)
    assert float(results["p_max_dbm"]) == pytest.approx(dbv + dbv_to_dbm, abs=0.01)
    assert float(results["p_max_dbm"]) == pytest.approx(3.98, abs=0.01)


# tolerance edges

@pytest.mark.parametrize("name", budget.PAPER_KEYS)
@pytest.mark.parametrize("offset, fails", [(0.11, True), (-0.11, True), (0.09, False), (-0.09, False)])
def test_check_tolerance_edges(default, name, offset, fails):
    _, paper = default
    shifted = dict(paper)
    shifted[name] += offset

    failures = budget.check(shifted, paper)

    if fails:
        assert len(failures) == 1
        assert failures[0].startswith(name)
    else:
        assert failures == []


def test_check_reports_missing_result(default):
    results, paper = default
    partial = {key: value for key, value in results.items() if key != "g_min_db"}

    failures = budget.check(partial, paper)

    assert len(failures) == 1
    assert "g_min_db" in failures[0]


# bad input through the functions

def test_absent_file_is_really_absent():
    assert not BAD_CASES["absent"].exists()


@pytest.mark.parametrize("case", sorted(BAD_CASES))
def test_load_rejects_bad_file(case):
    with pytest.raises(budget.BudgetError):
        budget.load(BAD_CASES[case])


def test_load_names_missing_key():
    with pytest.raises(budget.BudgetError, match="saw_loss_db"):
        budget.load(BAD_CASES["missing_key"])


def test_load_names_non_numeric_key():
    with pytest.raises(budget.BudgetError, match="adc_snr_db"):
        budget.load(BAD_CASES["non_numeric"])


def test_compute_rejects_swing_outside_supply(default):
    inputs, _ = budget.load()
    inputs["centre_v"] = 1.2

    with pytest.raises(budget.BudgetError, match="supply"):
        budget.compute(inputs)


# command line

def test_command_line_default_passes():
    completed = run()

    assert completed.returncode == 0, completed.stderr
    for name in budget.PAPER_KEYS:
        assert name in completed.stdout


@pytest.mark.parametrize("case", sorted(BAD_CASES))
def test_command_line_rejects_bad_file(case):
    completed = run(BAD_CASES[case])

    assert completed.returncode != 0
    message = completed.stderr.strip()
    assert message.startswith("budget: ")
    assert len(message.splitlines()) == 1


def test_command_line_names_missing_key():
    completed = run(BAD_CASES["missing_key"])

    assert completed.returncode != 0
    assert "saw_loss_db" in completed.stderr


def test_command_line_fails_on_figure_off_paper():
    completed = run(CASES / "budget_off.toml")

    assert completed.returncode != 0
    assert "dynamic_range_db" in completed.stderr
    assert len(completed.stderr.strip().splitlines()) == 1


# spice include

def test_spice_swing_matches_hand_calculation(tmp_path):
    out = tmp_path / "budget.inc"
    completed = run("--spice", out)
    assert completed.returncode == 0, completed.stderr

    text = out.read_text()
    first = text.splitlines()[0]
    assert first.startswith("*")
    assert "python -m ladcc.budget --spice" in first

    amplitude = 1.0 / 2
    centre = 1.5 / 2
    params = spice_params(text)
    assert params["z_low"] == pytest.approx(centre - amplitude)
    assert params["z_mid"] == pytest.approx(centre)
    assert params["z_high"] == pytest.approx(centre + amplitude)
    assert params["ix_peak"] == pytest.approx(amplitude / 1000.0)
    assert params["z_low"] == pytest.approx(0.25)
    assert params["z_high"] == pytest.approx(1.25)
    assert params["ix_peak"] == pytest.approx(0.5e-3)


def test_spice_refused_when_check_fails(tmp_path):
    out = tmp_path / "budget.inc"

    completed = run(CASES / "budget_off.toml", "--spice", out)

    assert completed.returncode != 0
    assert "dynamic_range_db" in completed.stderr
    assert not out.exists()
