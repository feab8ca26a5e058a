import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from ladcc.checks.spice import statements
from ladcc.studies.collect import number

MOS = re.compile(r"(?i)^sky130_fd_pr__([np])fet_\w+$")
KIT = re.compile(r"(?i)^sky130_fd_pr__\w+$")
FIGURE = re.compile(r"^\s*([A-Za-z]\w*)\s*=\s*(\S+)\s*$")
PRINTED = re.compile(r"^\s*(@m\.[\w.]+)\[(vds|vdsat)\]\s*=\s*(\S+)\s*$", re.I)
MARKER = re.compile(r"(?i)^margins(?:\s+(\w+))?$")
ERROR = re.compile(r"(?i)^\s*(error|fatal)\b|no such vector|simulation\(s\) aborted|timestep too small|unable to open")


class MarginError(RuntimeError):
    pass


# netlist

def subcircuits(text):
    """{name: (ports, instance statements)} of every subcircuit of a netlist, names in lower case."""
    found, current = {}, None
    for line in statements(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None or len(words) < 2:
                raise MarginError(f"cannot read the subcircuit line {line!r}")
            current = words[1].lower()
            found[current] = ([word.lower() for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            if current is None:
                raise MarginError(f".ends without a subcircuit: {line!r}")
            current = None
        elif current is not None and keyword[0] == "x":
            found[current][1].append(line)
    if current is not None:
        raise MarginError(f"subcircuit {current} has no .ends")
    return found


def instance_target(line):
    """The name and the subcircuit of an instance line."""
    words = [word for word in re.sub(r"\s*=\s*", "=", line).split() if "=" not in word]
    if len(words) < 2:
        raise MarginError(f"cannot read the instance {line!r}")
    return words[0].lower(), words[-1]


def devices(text, cell):
    """(path, polarity, model) of every kit MOS device under a cell, path as instance names from the cell down."""
    table = subcircuits(text)
    if cell.lower() not in table:
        raise MarginError(f"the netlist has no subcircuit {cell}")
    found = []

    def walk(name, path, seen):
        for line in table[name][1]:
            instance, target = instance_target(line)
            mos = MOS.match(target)
            if mos:
                found.append((path + (instance,), mos[1].lower(), target.lower()))
            elif target.lower() in table:
                if target.lower() in seen:
                    raise MarginError(f"subcircuit {target} contains itself")
                walk(target.lower(), path + (instance,), seen | {target.lower()})
            elif not KIT.match(target):
                raise MarginError(f"{instance} in {name} calls {target}, which the netlist does not define")

    walk(cell.lower(), (), {cell.lower()})
    if not found:
        raise MarginError(f"no MOS device under {cell}")
    return found


def labels(paths):
    """Short names of the devices: the path below the part that every device shares, without the x of each level."""
    common = 0
    while all(len(path) > common + 1 for path in paths) and len({path[common] for path in paths}) == 1:
        common += 1
    names = ["_".join(part[1:] if part.startswith("x") else part for part in path[common:]) for path in paths]
    if len(set(names)) != len(names):
        raise MarginError("two devices get the same name")
    return names


def vector(instance, path, model):
    return "@m." + ".".join((instance.lower(),) + path) + ".m" + model


# deck

def expand(deck, probes):
    """The deck with every control line 'margins [LABEL]' replaced by the prints of every device's vds and vdsat."""
    lines, found = [], []
    for line in deck.splitlines():
        match = MARKER.match(line.strip())
        if not match:
            lines.append(line)
            continue
        label = match[1] or ""
        if label in found:
            raise MarginError(f"the deck asks twice for margins {label}".rstrip())
        found.append(label)
        lines.append(f'echo "margins {label}"')
        lines += [f"print {probe}[vds] {probe}[vdsat]" for probe in probes]
    if not found:
        raise MarginError("the deck never asks for margins")
    return "\n".join(lines) + "\n", found


def compose(deck, header, netlist, probes):
    """A whole deck: its title, the header and netlist of the run, then its body with the margins filled in."""
    title, _, body = deck.partition("\n")
    if not title.strip() or title.startswith("."):
        raise MarginError("the deck has no title line")
    body = "\n".join(line for line in body.splitlines() if line.strip().lower() != ".end")
    body, found = expand(body, probes)
    return f"{title}\n.include \"{header}\"\n.include \"{netlist}\"\n{body}.end\n", found


# output

def read(output, probes, found, errors=""):
    """{label: {probe: (vds, vdsat)}} and the deck's own figures, from what ngspice printed."""
    for line in (output + "\n" + errors).splitlines():
        if ERROR.search(line):
            raise MarginError(f"ngspice: {line.strip()}")
    points, figures, label = {}, {}, None
    for line in output.splitlines():
        text = line.strip()
        if text.startswith("margins"):
            label = text[len("margins"):].strip()
            if label not in found or label in points:
                raise MarginError(f"unexpected line {text!r}")
            points[label] = {}
            continue
        printed = PRINTED.match(text)
        if printed:
            if label is None:
                raise MarginError(f"{text!r} before any margins line")
            value = number(printed[3], text, MarginError)
            points[label].setdefault(printed[1].lower(), {})[printed[2].lower()] = value
            continue
        figure = FIGURE.match(text)
        if figure and not text.startswith("@"):
            try:
                figures[figure[1].lower()] = number(figure[2], text, MarginError)
            except MarginError:
                pass
    missing = [label or "(none)" for label in found if label not in points]
    if missing:
        raise MarginError(f"ngspice printed no margins for {', '.join(missing)}")
    table = {}
    for label, printed in points.items():
        table[label] = {}
        for probe in probes:
            values = printed.get(probe.lower(), {})
            if set(values) != {"vds", "vdsat"}:
                raise MarginError(f"ngspice printed no vds and vdsat of {probe} at margins {label}".rstrip())
            table[label][probe] = (values["vds"], values["vdsat"])
    return table, figures


def margins(points, probes, names):
    """Figures in mV: margin_[LABEL_]DEVICE of each device and least_margin[_LABEL] of each point.

    The kit's pfet reports vds and vdsat with the n-channel sign, so one formula serves both polarities.
    """
    figures = {}
    for label, values in points.items():
        prefix = f"margin_{label}_" if label else "margin_"
        found = []
        for probe, name in zip(probes, names):
            vds, vdsat = values[probe]
            if vdsat <= 0:
                raise MarginError(f"{name} reports vdsat of {vdsat} V, which is not a magnitude")
            found.append(1000 * (vds - vdsat))
            figures[prefix + name] = found[-1]
        figures["least_margin" + (f"_{label}" if label else "")] = min(found)
    return figures


def point(header):
    """The corner and conditions of a run, from the first line of its header."""
    path = Path(header)
    if not path.is_file():
        raise MarginError(f"no header {header}")
    first = path.read_text().partition("\n")[0]
    match = re.fullmatch(r"\* (\w+(?: [\w.]+=\S+)*)", first.strip())
    if not match:
        raise MarginError(f"cannot read the run from the header line {first!r}")
    return match[1]


def record(bench, where, figures):
    return f"{bench}-all {where}: " + ", ".join(f"{name}={value:.6g}" for name, value in figures.items()) + "\n"


# run

def run(deck, netlist, header, folder, cell, instance, skip=()):
    text = Path(netlist).read_text() if Path(netlist).is_file() else None
    if text is None:
        raise MarginError(f"no netlist {netlist}")
    if not Path(deck).is_file():
        raise MarginError(f"no deck {deck}")
    found = devices(text, cell)
    skipped = {tuple(part.lower() for part in name.split(".")) for name in skip}
    unknown = skipped - {path for path, _, _ in found}
    if unknown:
        raise MarginError(f"no device {', '.join('.'.join(path) for path in sorted(unknown))} under {cell}")
    found = [device for device in found if device[0] not in skipped]
    probes = [vector(instance, path, model) for path, _, model in found]
    names = labels([path for path, _, _ in found])
    whole, asked = compose(Path(deck).read_text(), header, netlist, probes)
    folder = Path(folder)
    path = folder / (Path(deck).stem + "_margins.spice")
    path.write_text(whole)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise MarginError("ngspice is not on the PATH") from None
    (folder / (path.stem + ".log")).write_text(done.stdout + done.stderr)
    if done.returncode:
        raise MarginError(f"ngspice exited with {done.returncode}, see {path.stem}.log")
    points, figures = read(done.stdout, probes, asked, done.stderr)
    each = margins(points, probes, names)
    figures["least_margin"] = min(value for name, value in each.items() if name.startswith("least_margin"))
    return figures, each


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ladcc.studies.margins")
    parser.add_argument("deck", help="bench deck whose control lines 'margins [LABEL]' ask for the device margins")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--instance", required=True, help="the deck's instance of the cell")
    parser.add_argument("--skip", default="", help="device paths below the cell left out, with commas between them")
    parser.add_argument("--bench", help="the bench's name in the devices file (default: the deck's)")
    args = parser.parse_args(argv)
    try:
        missing = [name for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR") if not os.environ.get(name)]
        if missing:
            raise MarginError(f"{', '.join(missing)} not set; run this as a signoff command bench")
        skip = [name for name in args.skip.split(",") if name]
        where = point(os.environ["SIGNOFF_HEADER"])
        figures, each = run(args.deck, os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_DIR"],
                               args.cell, args.instance, skip)
    except MarginError as failure:
        print(f"margins: {failure}", file=sys.stderr)
        return 1

    # every figure goes to a file as well, because signoff sim shows at most 30 figures of a run
    bench = args.bench or Path(args.deck).stem
    (Path(os.environ["SIGNOFF_DIR"]) / "figures.txt").write_text(record(bench, where, figures | each))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
