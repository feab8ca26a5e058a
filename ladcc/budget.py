import argparse
import math
import sys
import tomllib
from pathlib import Path

import sympy

DEFAULT_PATH = Path(__file__).with_name("budget.toml")
TOLERANCE_DB = 0.1

INPUT_KEYS = (
    "antenna_max_dbm",
    "saw_loss_db",
    "sensitivity_dbm",
    "adc_vpp",
    "reference_ohm",
    "adc_snr_db",
    "backoff_db",
    "supply_v",
    "centre_v",
    "load_ohm",
)
POSITIVE_KEYS = ("adc_vpp", "reference_ohm", "supply_v", "load_ohm")
PAPER_KEYS = (
    "p_in_max_dbm",
    "dynamic_range_db",
    "p_max_dbv",
    "p_max_dbm",
    "n_q_dbm",
    "g_max_db",
    "g_min_db",
    "dynamic_gain_db",
)
SWING_KEYS = ("z_low", "z_mid", "z_high", "ix_peak")


class BudgetError(Exception):
    pass


def _number(section, key, value):
    # refuse booleans and nan or inf outright, because bool passes as an int
    # and a nan compares false against any tolerance, which would pass silently
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise BudgetError(f"[{section}] {key} is not a number: {value!r}")
    if not math.isfinite(value):
        raise BudgetError(f"[{section}] {key} is not a finite number: {value!r}")
    return value


def _table(data, section, keys):
    table = data.get(section)
    if not isinstance(table, dict):
        raise BudgetError(f"[{section}] table is missing")
    missing = [key for key in keys if key not in table]
    if missing:
        raise BudgetError(f"[{section}] is missing {', '.join(missing)}")
    return {key: _number(section, key, table[key]) for key in keys}


def load(path=DEFAULT_PATH):
    path = Path(path)
    try:
        with path.open("rb") as handle:
            data = tomllib.load(handle)
    except FileNotFoundError:
        raise BudgetError(f"{path}: no such file") from None
    except OSError as error:
        raise BudgetError(f"{path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise BudgetError(f"{path}: not valid TOML, {error}") from None

    try:
        inputs = _table(data, "inputs", INPUT_KEYS)
        paper = _table(data, "paper", PAPER_KEYS)
    except BudgetError as error:
        raise BudgetError(f"{path}: {error}") from None
    for key in POSITIVE_KEYS:
        if inputs[key] <= 0:
            raise BudgetError(f"{path}: [inputs] {key} must be positive, got {inputs[key]}")
    return inputs, paper


def _db(ratio):
    return 10 * sympy.log(ratio, 10)


def compute(inputs):
    value = {key: sympy.Rational(str(inputs[key])) for key in INPUT_KEYS}
    results = {}

    # range at the reference point
    results["p_in_max_dbm"] = value["antenna_max_dbm"] - value["saw_loss_db"]
    results["dynamic_range_db"] = results["p_in_max_dbm"] - value["sensitivity_dbm"]

    # adc full scale
    v_rms = value["adc_vpp"] / (2 * sympy.sqrt(2))
    results["p_max_dbv"] = _db(v_rms**2)
    results["p_max_dbm"] = _db(v_rms**2 / value["reference_ohm"] / sympy.Rational(1, 1000))

    # gains
    # carry the exact 3.98 dBm full scale through rather than the paper's 4 dBm,
    # so g_max and g_min come out 0.02 dB under the printed values
    results["n_q_dbm"] = results["p_max_dbm"] - value["adc_snr_db"]
    results["g_max_db"] = results["n_q_dbm"] - value["sensitivity_dbm"]
    results["g_min_db"] = results["p_max_dbm"] - results["p_in_max_dbm"] - value["backoff_db"]
    results["dynamic_gain_db"] = results["g_max_db"] - results["g_min_db"]

    # transimpedance output swing
    amplitude = value["adc_vpp"] / 2
    results["z_low"] = value["centre_v"] - amplitude
    results["z_mid"] = value["centre_v"]
    results["z_high"] = value["centre_v"] + amplitude
    results["ix_peak"] = amplitude / value["load_ohm"]
    if results["z_low"] < 0 or results["z_high"] > value["supply_v"]:
        raise BudgetError(
            f"Z swing {float(results['z_low']):g} V to {float(results['z_high']):g} V "
            f"leaves the 0 V to {float(value['supply_v']):g} V supply"
        )
    return results


def check(results, paper, tolerance_db=TOLERANCE_DB):
    failures = []
    for name, expected in paper.items():
        if name not in results:
            failures.append(f"{name}: no computed value")
            continue
        difference = float(results[name]) - float(expected)
        if not abs(difference) <= tolerance_db:
            failures.append(
                f"{name}: computed {float(results[name]):.3f}, paper {float(expected):.2f}, "
                f"off by {difference:+.3f} dB, beyond {tolerance_db} dB"
            )
    return failures


def table(results, paper):
    lines = [f"{'figure':<18}{'computed':>10}{'paper':>10}{'diff':>9}"]
    for name, expected in paper.items():
        computed = float(results[name])
        lines.append(
            f"{name:<18}{computed:>10.2f}{float(expected):>10.2f}{computed - float(expected):>+9.3f}"
        )

    lines.append("")
    lines.append(f"{'swing':<18}{'value':>10}")
    for name in ("z_low", "z_mid", "z_high"):
        lines.append(f"{name:<18}{float(results[name]):>10.3f} V")
    lines.append(f"{'ix_peak':<18}{float(results['ix_peak']) * 1e3:>10.3f} mA")
    return "\n".join(lines)


def spice(results):
    lines = ["* generated by python -m ladcc.budget --spice, regenerate rather than edit"]
    for name in ("z_low", "z_mid", "z_high"):
        lines.append(f".param {name}={float(results[name]):g}")
    lines.append(f".param ix_peak={float(results['ix_peak']) * 1e3:g}m")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ladcc.budget")
    parser.add_argument("file", nargs="?", default=DEFAULT_PATH, type=Path)
    parser.add_argument("--spice", metavar="OUT", type=Path)
    arguments = parser.parse_args(argv)

    try:
        inputs, paper = load(arguments.file)
        results = compute(inputs)
    except BudgetError as error:
        print(f"budget: {error}", file=sys.stderr)
        return 2

    print(table(results, paper))

    failures = check(results, paper)
    if failures:
        for failure in failures:
            print(f"budget: {failure}", file=sys.stderr)
        return 1

    if arguments.spice is not None:
        try:
            arguments.spice.write_text(spice(results))
        except OSError as error:
            print(f"budget: cannot write {arguments.spice}: {error.strerror}", file=sys.stderr)
            return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
