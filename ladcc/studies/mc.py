import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

from ladcc.studies import samples as sample_runs

FIGURES = ("offset_mv", "idd_ma")
ROW = "offset_sigma"
CORNER = "tt"
FOLDER = re.compile(rf"^{CORNER}_sample_(?P<number>\d+)$")
SEED = re.compile(r"^\.option\b[^\n]*?\bseed=(\d+)(?![^\s])", re.M | re.I)


class MonteCarloError(RuntimeError):
    pass


def read_log(path):
    """offset_mv and idd_ma of one sample's run.log, each printed exactly once."""
    return sample_runs.read_log(path, FIGURES, MonteCarloError)


def read_samples(folder, count):
    """The figures of samples 1 to count of one bench folder, in sample order."""
    folder = Path(folder)
    if count < 2:
        raise MonteCarloError(f"a sigma needs at least two samples, not {count}")
    if not folder.is_dir():
        raise MonteCarloError(f"no folder {folder}")
    present = {int(match["number"]) for match in (FOLDER.match(entry.name) for entry in folder.iterdir()) if match}
    missing = sorted(set(range(1, count + 1)) - present)
    if missing:
        shown = ", ".join(str(number) for number in missing[:10]) + (" and more" if len(missing) > 10 else "")
        raise MonteCarloError(f"{folder} lacks {len(missing)} of {count} samples: {shown}")
    extra = sorted(present - set(range(1, count + 1)))
    if extra:
        raise MonteCarloError(f"{folder} holds {CORNER}_sample_{extra[0]}, beyond the {count} samples asked for")
    return [read_log(folder / f"{CORNER}_sample_{number}" / "run.log") for number in range(1, count + 1)]


def read_seeds(folder, count):
    """The seed of each of samples 1 to count, from the deck that signoff wrote for it."""
    seeds = []
    for number in range(1, count + 1):
        path = Path(folder) / f"{CORNER}_sample_{number}" / "run.sp"
        if not path.is_file():
            raise MonteCarloError(f"no file {path}")
        found = SEED.findall(path.read_text(errors="replace"))
        if len(found) != 1:
            raise MonteCarloError(f"{path} sets {len(found)} seeds, expected one")
        seeds.append(int(found[0]))
    return seeds


def spread(values):
    return sample_runs.spread(values, MonteCarloError)


def worst(values, key=abs):
    """Sample number and value of the greatest key(value); the earlier sample wins a tie."""
    if not values:
        raise MonteCarloError("no samples")
    index = max(range(len(values)), key=lambda position: key(values[position]))
    return index + 1, values[index]


def limit(path, row=ROW):
    """The max, unit and sign-off's number of samples of a [[spec]] row of a limits file."""
    path = Path(path)
    if not path.is_file():
        raise MonteCarloError(f"no limits file {path}")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise MonteCarloError(f"{path}: {error}") from None
    found = [entry for entry in table.get("spec", []) if entry.get("name") == row]
    if len(found) != 1:
        raise MonteCarloError(f"{path} holds {len(found)} rows named {row}, expected one")
    entry = found[0]
    if entry.get("figure") != "dc.offset_mv" or entry.get("statistic") != "sigma":
        raise MonteCarloError(f"{path}: row {row} is not the sigma of dc.offset_mv")
    bound = entry.get("max")
    if isinstance(bound, bool) or not isinstance(bound, (int, float)) or not math.isfinite(bound):
        raise MonteCarloError(f"{path}: row {row} has no numeric max")
    if isinstance(entry.get("samples"), bool) or not isinstance(entry.get("samples"), int) or entry["samples"] < 2:
        raise MonteCarloError(f"{path}: row {row} has no number of samples")
    return float(bound), entry.get("unit", ""), entry["samples"]


def seed_sentence(seeds):
    unlike = [(number, seed) for number, seed in enumerate(seeds, 1) if seed != number]
    if not unlike:
        return "Sample K was run with ``.option seed=K``."
    shown = ", ".join(f"sample {number} with seed {seed}" for number, seed in unlike[:5])
    return f"{len(unlike)} samples were not run with their own number as the seed, among them {shown}."


def reference_sentence(samples, reference, command):
    count = len(reference)
    if count > len(samples):
        return f"The {count} samples of ``{command}`` outnumber this run's, so they were not compared."
    unlike = [number for number in range(1, count + 1) if samples[number - 1] != reference[number - 1]]
    if not unlike:
        return f"Samples 1 to {count} gave exactly the figures of the {count} samples of ``{command}``."
    shown = ", ".join(str(number) for number in unlike[:5])
    return f"Of samples 1 to {count}, {len(unlike)} differ from those of ``{command}``, among them {shown}."


def report(samples, seeds, command, commit, bound, reference=None):
    offsets = [sample["offset_mv"] for sample in samples]
    currents = [sample["idd_ma"] for sample in samples]
    offset_mean, offset_sigma = spread(offsets)
    current_mean, current_sigma = spread(currents)
    offset_sample, offset_worst = worst(offsets)
    current_sample, current_largest = worst(currents, key=lambda value: value)
    maximum, unit, signoff_samples = bound

    rows = [
        ("samples", f"{len(samples)}", f"{len(samples)}"),
        ("mean", f"{offset_mean:.4g}", f"{current_mean:.4g}"),
        ("sigma", f"{offset_sigma:.4g}", f"{current_sigma:.4g}"),
        ("3 sigma", f"{3 * offset_sigma:.4g}", ""),
        ("worst sample", f"{offset_worst:.4g} (sample {offset_sample})", f"{current_largest:.4g} (sample {current_sample})"),
        (f"limit of {ROW}", f"sigma at most {maximum:g} {unit}".rstrip(), ""),
    ]
    lines = [
        f".. Generated by make mc at commit {commit}, from signoff sim and python -m ladcc.studies.mc. Do not edit.",
        "",
        "Monte Carlo of the Y-to-X offset",
        "================================",
        "",
        f"The mismatch samples were run with ``{command}``.",
        "",
        f".. list-table:: Conveyor over {len(samples)} mismatch samples at {CORNER} (bench dc)",
        "   :header-rows: 1",
        "",
        "   * - statistic",
        "     - offset_mv (mV)",
        "     - idd_ma (mA)",
    ]
    for label, offset, current in rows:
        lines += [f"   * - {label}"] + [f"     - {text}".rstrip() for text in (offset, current)]
    lines += [
        "",
        "The worst offset is the sample of largest magnitude, and the worst supply current is the largest. "
        f"Sigma has n - 1 in its denominator, as has the sigma that signoff prints for {ROW}.",
        "",
        seed_sentence(seeds),
    ]
    if reference is not None:
        lines[-1] += " " + reference_sentence(samples, *reference)
    if len(samples) >= signoff_samples:
        first = spread(offsets[:signoff_samples])[1]
        lines[-1] += (f" The offset sigma of samples 1 to {signoff_samples}, as many as sign-off runs, "
                      f"is {first:.4g} mV.")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ladcc.studies.mc")
    parser.add_argument("folder", help="the bench folder of one signoff sim run, holding tt_sample_1 to tt_sample_N")
    parser.add_argument("--samples", type=int, required=True, help="N, the number of samples that were run")
    parser.add_argument("--limits", required=True, help="the limits file that holds the row offset_sigma")
    parser.add_argument("--command", required=True, help="the signoff sim command that ran the samples")
    parser.add_argument("--commit", required=True)
    parser.add_argument("--reference", nargs=3, metavar=("FOLDER", "SAMPLES", "COMMAND"),
                        help="a shorter run whose samples must match the first ones of this run")
    args = parser.parse_args(argv)
    try:
        reference = None
        if args.reference:
            folder, count, command = args.reference
            if not count.isdigit():
                raise MonteCarloError(f"the reference's number of samples {count!r} is not a whole number")
            reference = (read_samples(folder, int(count)), command)
        samples = read_samples(args.folder, args.samples)
        seeds = read_seeds(args.folder, args.samples)
        text = report(samples, seeds, args.command, args.commit, limit(args.limits), reference)
    except MonteCarloError as failure:
        print(f"mc: {failure}", file=sys.stderr)
        return 1
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
