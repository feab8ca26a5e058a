import argparse
import math
import re
import sys
from pathlib import Path

from ladcc.studies.collect import number

PRINTED = re.compile(r"^(?P<name>\w+)\s*=(?P<value>.*)$")
ERROR = re.compile(r"(?i)^\s*(?:error|fatal)\b|error:|simulation\(s\) aborted|timestep too small")
# at names are read without underscores, because NAME_VALUE pairs after a corner such as ff could not
# otherwise be told from the corner ff_hot. A name with one leaves its folders unread, so they count as missing.
PAIR = r"_[A-Za-z][A-Za-z0-9]*_[-+.\d][A-Za-z\d.+-]*"
LOWEST_TRANSFER = 0.2
HIGHEST_TRANSFER = 1.5


class SamplesError(RuntimeError):
    pass


def seed(base, sample):
    """The seed signoff gives sample K under --seed S (S = 0 without --seed)."""
    return abs(base) % 100_000 * 10_000 + sample


def runs(folder, corner):
    """{folder name: (at values, seed or None)} of every run folder of a corner in a bench folder."""
    folder = Path(folder)
    if not folder.is_dir():
        raise SamplesError(f"no folder {folder}")
    stem = re.escape(re.sub(r"[^\w.+-]", "_", corner))
    pattern = re.compile(rf"^{stem}(?P<at>(?:{PAIR})*)$")
    found = {}
    for entry in sorted(folder.iterdir()):
        point, _, drawn = entry.name.rpartition("_sample_")
        if not (point and drawn.isdigit()):
            point, drawn = entry.name, None
        match = pattern.match(point)
        if entry.is_dir() and match:
            at = tuple(re.findall(r"_([A-Za-z][A-Za-z0-9]*)_([^_]+)", match["at"]))
            found[entry.name] = (at, int(drawn) if drawn else None)
    return found


def read_log(path, figures, error=SamplesError):
    """The figures of one run.log, each printed exactly once as a finite number."""
    path = Path(path)
    if not path.is_file():
        raise error(f"no file {path}")
    found = {name: [] for name in figures}
    for line in path.read_text(errors="replace").splitlines():
        line = line.strip()
        if ERROR.search(line):
            raise error(f"{path}: ngspice reported {line!r}")
        match = PRINTED.match(line)
        if not match or match["name"] not in found:
            continue
        found[match["name"]].append(number(match["value"].strip(), line, lambda text: error(f"{path}: {text}")))
    for name, values in found.items():
        if len(values) != 1:
            raise error(f"{path} holds {len(values)} values of {name}, expected one")
    return {name: values[0] for name, values in found.items()}


def spread(values, error=SamplesError):
    """Mean and sigma, the latter with n - 1 in the denominator as signoff's own sigma has."""
    if len(values) < 2:
        raise error(f"a sigma needs at least two samples, not {len(values)}")
    mean = math.fsum(values) / len(values)
    sigma = math.sqrt(math.fsum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return mean, sigma


def read_samples(folder, corner, base, count, figures):
    """The figures of samples 1 to count of a corner, in sample order."""
    if count < 2:
        raise SamplesError(f"a sigma needs at least two samples, not {count}")
    found = {name: point for name, point in runs(folder, corner).items() if point[1] is not None}
    points = sorted({at for at, _ in found.values()})
    if len(points) > 1:
        shown = " and ".join(" ".join(f"{name}={value}" for name, value in at) or "no --at" for at in points)
        raise SamplesError(f"{folder} holds samples of {corner} at {len(points)} points ({shown}), expected one")

    wanted = {seed(base, sample): sample for sample in range(1, count + 1)}
    extra = sorted(drawn for _, drawn in found.values() if drawn not in wanted)
    if extra:
        raise SamplesError(f"{folder} holds a sample of {corner} with seed {extra[0]}, not among the seeds "
                           f"{seed(base, 1)} to {seed(base, count)} of samples 1 to {count}")
    present = {drawn: name for name, (_, drawn) in found.items()}
    missing = [sample for drawn, sample in wanted.items() if drawn not in present]
    if missing:
        shown = ", ".join(str(sample) for sample in missing[:10]) + (" and more" if len(missing) > 10 else "")
        raise SamplesError(f"{folder} lacks {len(missing)} of {count} samples of {corner}: {shown} (seed {seed(base, missing[0])} first)")
    samples = [read_log(Path(folder) / present[seed(base, sample)] / "run.log", figures) for sample in range(1, count + 1)]
    return samples, points[0]


def extremes(values):
    """(least, its sample) and (greatest, its sample), samples counted from 1; the earlier sample wins a tie."""
    if not values:
        raise SamplesError("no samples")
    low = min(range(len(values)), key=lambda index: values[index])
    high = max(range(len(values)), key=lambda index: values[index])
    return (values[low], low + 1), (values[high], high + 1)


def table(folder, base, count, corners, figures, title):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    lines += ["   * - corner"] + [f"     - {label}" for label in ("figure", "mean", "sigma", "least", "greatest")]
    for corner in corners:
        samples, _ = read_samples(folder, corner, base, count, figures)
        for figure in figures:
            values = [sample[figure] for sample in samples]
            mean, sigma = spread(values)
            (low, low_sample), (high, high_sample) = extremes(values)
            lines += [f"   * - {corner}", f"     - {figure}", f"     - {mean:.4g}", f"     - {sigma:.3g}",
                      f"     - {low:.4g} (sample {low_sample})", f"     - {high:.4g} (sample {high_sample})"]
    return "\n".join(lines) + "\n"


def probe_run(folder, corner, others, offsets):
    """The nd_z_mv and pd_z_mv of the one plain run of the probe at the given offt and offb."""
    chosen = []
    for name, (at, sample) in runs(folder, corner).items():
        values = dict(at)
        if sample is not None or not {"offt", "offb"} <= values.keys():
            continue
        if tuple((key, value) for key, value in at if key not in ("offt", "offb")) != others:
            continue
        try:
            moved = [float(values[key]) for key in ("offt", "offb")]
        except ValueError:
            raise SamplesError(f"{folder}/{name}: cannot read the offsets") from None
        if all(math.isclose(value, target, rel_tol=1e-9, abs_tol=1e-12) for value, target in zip(moved, offsets)):
            chosen.append(name)
    where = " ".join([corner] + [f"{key}={value}" for key, value in others] + [f"offt={offsets[0]:g} offb={offsets[1]:g}"])
    if len(chosen) != 1:
        raise SamplesError(f"{folder} holds {len(chosen)} runs at {where}, expected one")
    return read_log(Path(folder) / chosen[0] / "run.log", ("nd_z_mv", "pd_z_mv"))


def transfer(moved, rest, step, name):
    found = (moved - rest) / (1000 * step)
    if not LOWEST_TRANSFER <= found <= HIGHEST_TRANSFER:
        raise SamplesError(f"the transfer of {name} is {found:.4g}, outside {LOWEST_TRANSFER} to {HIGHEST_TRANSFER}")
    return found


def offsets(folder, base, count, corner, probe, step):
    """The gate offsets (V) of the top and bottom selectors that move nd and pd by 3 sigma of their spread."""
    if not step > 0:
        raise SamplesError(f"the step must be positive, not {step}")
    samples, others = read_samples(folder, corner, base, count, ("nd_z_mv", "pd_z_mv"))
    rest = probe_run(probe, corner, others, (0.0, 0.0))
    top = probe_run(probe, corner, others, (step, 0.0))
    bottom = probe_run(probe, corner, others, (0.0, step))
    found = []
    for figure, moved in (("nd_z_mv", top), ("pd_z_mv", bottom)):
        sigma = spread([sample[figure] for sample in samples])[1]
        if sigma == 0:
            raise SamplesError(f"the sigma of {figure} at {corner} is zero")
        found.append(3 * sigma / (1000 * transfer(moved[figure], rest[figure], step, figure)))
    return tuple(found)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ladcc.studies.samples")
    commands = parser.add_subparsers(dest="command", required=True)
    for name in ("table", "offsets"):
        command = commands.add_parser(name)
        command.add_argument("folder", help="the bench folder of a signoff sim run with --samples, OUT/spec/BENCH")
        command.add_argument("--seed", type=int, required=True, help="the --seed of that run, 0 for a run without one")
        command.add_argument("--samples", type=int, required=True, help="N, the number of samples that were run")
    listing = commands.choices["table"]
    listing.add_argument("--corners", required=True, help="corner names, with commas between them")
    listing.add_argument("--figures", required=True, help="figure names, with commas between them")
    listing.add_argument("--title", required=True)
    gates = commands.choices["offsets"]
    gates.add_argument("--corner", required=True)
    gates.add_argument("--probe", required=True, help="the swing_offset folder of a signoff sim run at offt=0,STEP and offb=0,STEP")
    gates.add_argument("--step", type=float, required=True, help="STEP in volts")
    args = parser.parse_args(argv)
    try:
        if args.command == "table":
            corners = [name for name in args.corners.split(",") if name]
            figures = [name for name in args.figures.split(",") if name]
            if not corners or not figures:
                raise SamplesError("a table needs at least one corner and one figure")
            text = table(args.folder, args.seed, args.samples, corners, figures, args.title)
        else:
            top, bottom = offsets(args.folder, args.seed, args.samples, args.corner, args.probe, args.step)
            text = f"{top:.6g} {bottom:.6g}\n"
    except SamplesError as failure:
        print(f"samples: {failure}", file=sys.stderr)
        return 1
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
