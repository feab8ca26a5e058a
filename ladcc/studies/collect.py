import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

LINE = re.compile(r"^(?P<bench>[\w.-]+) (?P<corner>[\w.-]+)(?P<at>(?: [\w.]+=\S+)*)(?P<mismatch> mismatch)?: (?P<figures>.+)$")
SPREAD = re.compile(r"^(?P<low>\S+)\.\.(?P<high>[^(\s]+)\(sigma (?P<sigma>\S+)\)$")
QUIET = ("Not a sign-off.",)
# a verdict of a [[spec]] row of the study's own configuration
ROW = re.compile(r"^row [\w.-]+, ")
VERDICT = re.compile(r"^row (?P<name>[\w.-]+), (?P<status>met|missed|measured|not measured)(?: on the schematic)?: (?P<detail>.+)$")


class StudyError(RuntimeError):
    pass


@dataclass
class Record:
    bench: str
    corner: str
    at: tuple
    mismatch: bool
    figures: dict = field(default_factory=dict)

    @property
    def key(self):
        return " ".join([self.corner] + [f"{name}={value}" for name, value in self.at])


def number(text, line, error=StudyError):
    try:
        value = float(text)
    except ValueError:
        raise error(f"cannot read {text!r} in {line!r}") from None
    if not math.isfinite(value):
        raise error(f"{text} in {line!r} is not a finite number")
    return value


def parse(text, source="output"):
    """Records of what `signoff sim` printed, one per bench, corner and point of --at."""
    records = []
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith(QUIET) or ROW.match(line):
            continue
        match = LINE.match(line)
        if not match:
            raise StudyError(f"{source}: cannot read the line {line!r}")
        at = tuple(tuple(pair.split("=", 1)) for pair in match["at"].split())
        record = Record(match["bench"], match["corner"], at, bool(match["mismatch"]))
        for item in match["figures"].split(", "):
            name, equals, value = item.partition("=")
            if not equals or not name:
                raise StudyError(f"{source}: cannot read {item!r} in {line!r}")
            spread = SPREAD.match(value)
            if spread:
                record.figures[name] = {part: number(spread[part], line) for part in ("low", "high", "sigma")}
            else:
                record.figures[name] = number(value, line)
        records.append(record)
    if not records:
        raise StudyError(f"{source}: no figures")
    return records


def value(records, bench, key, figure):
    found = [record for record in records if record.bench == bench and record.key == key]
    if len(found) != 1:
        raise StudyError(f"{len(found)} records of {bench} at {key}, expected one")
    if figure not in found[0].figures:
        raise StudyError(f"{bench} at {key} printed no {figure}")
    return found[0].figures[figure]


def worst(records, bench, figure, sense):
    """The least (sense "min") or greatest (sense "max") value of a figure over every record of a bench."""
    if sense not in ("min", "max"):
        raise StudyError(f"unknown sense {sense!r}")
    found = [(value(records, bench, record.key, figure), record.key) for record in records if record.bench == bench]
    if not found:
        raise StudyError(f"no records of {bench}")
    pick = min if sense == "min" else max
    return pick(found, key=lambda item: item[0])


def cell(figure):
    if isinstance(figure, dict):
        return f"{figure['low']:.4g} to {figure['high']:.4g} (sigma {figure['sigma']:.3g})"
    return f"{figure:.4g}"


def least(record, prefix):
    """The least figure of a record whose name starts with prefix, and that name without the prefix."""
    found = [(value, name[len(prefix):]) for name, value in record.figures.items() if name.startswith(prefix)]
    if not found:
        raise StudyError(f"{record.bench} at {record.key} printed no figure {prefix}*")
    if any(isinstance(value, dict) for value, _ in found):
        raise StudyError(f"{record.bench} at {record.key}: {prefix}* has a spread, not one value")
    return min(found, key=lambda item: item[0])


def table(records, bench, figures, title, prefix=None, corners=None):
    """An rst list-table of a bench, a row per corner and point, a column per figure.

    A prefix adds the least figure of that prefix and its name. Each of the corners asked for must be there.
    """
    chosen = [record for record in records if record.bench == bench and (corners is None or record.corner in corners)]
    if not chosen:
        raise StudyError(f"no records of {bench}")
    missing = [corner for corner in corners or [] if corner not in {record.corner for record in chosen}]
    if missing:
        raise StudyError(f"no records of {bench} at {', '.join(missing)}")
    keys = list(dict.fromkeys(record.key for record in chosen))
    lines = [f".. list-table:: {title}", "   :header-rows: 1", "", "   * - corner"]
    lines += [f"     - {name}" for name in figures]
    if prefix:
        lines += [f"     - least {prefix.rstrip('_')}", "     - device"]
    for key in keys:
        lines.append(f"   * - {key}")
        lines += [f"     - {cell(value(records, bench, key, name))}" for name in figures]
        if prefix:
            found = [record for record in chosen if record.key == key]
            if len(found) != 1:
                raise StudyError(f"{len(found)} records of {bench} at {key}, expected one")
            lowest, name = least(found[0], prefix)
            lines += [f"     - {cell(lowest)}", f"     - {name}"]
    return "\n".join(lines) + "\n"


def verdicts(text, source="output"):
    """(row, status, detail) of every row verdict that one `signoff sim` printed.

    The output must be whole: every run gave figures, every row was measured, and the closing line is there.
    """
    parse(text, source)
    lines = [line.strip() for line in text.splitlines()]
    if sum(line.startswith(QUIET) for line in lines) != 1:
        raise StudyError(f"{source} is not the whole output of one signoff sim")
    found = []
    for line in lines:
        if ROW.match(line):
            match = VERDICT.match(line)
            if not match:
                raise StudyError(f"{source}: cannot read the row {line!r}")
            if match["status"] == "not measured":
                raise StudyError(f"{source}: row {match['name']} was not measured: {match['detail']}")
            found.append((match["name"], match["status"], match["detail"]))
    return found


def verdict_table(found, title):
    if not found:
        raise StudyError("no row verdicts")
    lines = [f".. list-table:: {title}", "   :header-rows: 1", "", "   * - row", "     - status", "     - worst value"]
    for name, status, detail in found:
        lines += [f"   * - {name}", f"     - {status}", f"     - {detail}"]
    return "\n".join(lines) + "\n"


def select(records, only=None, unless=None):
    """Records whose --at point has NAME=VALUE for `only`, or lacks it for `unless`."""
    chosen = records
    for setting, keep in ((only, True), (unless, False)):
        if setting:
            name, equals, wanted = setting.partition("=")
            if not equals:
                raise StudyError(f"cannot read the setting {setting!r}, expected NAME=VALUE")
            chosen = [record for record in chosen if (dict(record.at).get(name) == wanted) == keep]
    if not chosen:
        raise StudyError(f"no records left with only={only} unless={unless}")
    return chosen


def summary(records, items, title):
    """An rst list-table of the worst value of each BENCH:FIGURE:SENSE over the records, with its corner."""
    lines = [f".. list-table:: {title}", "   :header-rows: 1", "", "   * - bench", "     - figure", "     - worst",
             "     - value", "     - at"]
    for item in items:
        parts = item.split(":")
        if len(parts) != 3:
            raise StudyError(f"cannot read {item!r}, expected BENCH:FIGURE:min or max")
        bench, figure, sense = parts
        found, key = worst(records, bench, figure, sense)
        lines += [f"   * - {bench}", f"     - {figure}", f"     - {'least' if sense == 'min' else 'greatest'}",
                  f"     - {cell(found)}", f"     - {key}"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ladcc.studies.collect")
    parser.add_argument("output", nargs="+", help="what signoff sim printed, saved to a file")
    parser.add_argument("--bench")
    parser.add_argument("--figures", help="figure names, with commas between them")
    parser.add_argument("--title")
    parser.add_argument("--least", metavar="PREFIX", help="add the least figure whose name starts with PREFIX, and its name")
    parser.add_argument("--corners", help="only these corners, with commas between them")
    parser.add_argument("--check", action="store_true", help="only require each file to be the whole output of a signoff sim whose runs all gave figures")
    parser.add_argument("--rows", action="store_true", help="a table of the row verdicts in place of a bench's figures")
    parser.add_argument("--summary", help="BENCH:FIGURE:min or max items, with commas between them, for a table of worst values")
    parser.add_argument("--only", metavar="NAME=VALUE", help="only the points run with this --at setting")
    parser.add_argument("--unless", metavar="NAME=VALUE", help="only the points not run with this --at setting")
    args = parser.parse_args(argv)
    try:
        paths = [Path(name) for name in args.output]
        for path in paths:
            if not path.is_file():
                raise StudyError(f"no file {path}")
        if args.check or args.rows:
            found = [verdict for path in paths for verdict in verdicts(path.read_text(), str(path))]
            if args.rows:
                if not args.title:
                    raise StudyError("--rows needs --title")
                print(verdict_table(found, args.title), end="")
            return 0
        records = [record for path in paths for record in parse(path.read_text(), str(path))]
        if args.summary:
            if not args.title:
                raise StudyError("--summary needs --title")
            print(summary(select(records, args.only, args.unless), args.summary.split(","), args.title), end="")
            return 0
        if not (args.bench and args.figures is not None and args.title):
            raise StudyError("a table needs --bench, --figures and --title")
        figures = args.figures.split(",") if args.figures else []
        corners = args.corners.split(",") if args.corners else None
        print(table(records, args.bench, figures, args.title, args.least, corners), end="")
    except StudyError as failure:
        print(f"collect: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
