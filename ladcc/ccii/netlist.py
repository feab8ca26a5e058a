import argparse
import json
import math
import sys
from pathlib import Path

import jinja2

from ladcc import tech
from ladcc.primitives.mim_array import check_unit
from ladcc.primitives.mos import check_device
from ladcc.primitives.resistor import check_resistor

HERE = Path(__file__).resolve().parent
TEMPLATE = "ccii.spice.j2"
SIZING = HERE / "sizing.json"
CELLS = ("bias_tr", "amp", "ccii_core")

# what each kind of kit device takes from the sizing file, and how many nodes it has
KINDS = {
    "mos": {"keys": ("w", "l", "fingers"), "nodes": 4},
    "resistor": {"keys": ("w", "l"), "nodes": 3},
    "mim": {"keys": ("w", "l", "units"), "nodes": 2},
}


class SizingError(ValueError):
    pass


def kind_of(device):
    if device in tech.DEVICES:
        return "mos"
    if device in tech.RESISTORS:
        return "resistor"
    if device in tech.MIMCAPS:
        return "mim"
    known = sorted([*tech.DEVICES, *tech.RESISTORS, *tech.MIMCAPS])
    raise SizingError(f"unknown device {device!r}, expected one of {', '.join(known)}")


def _unique(pairs):
    found = {}
    for key, value in pairs:
        if key in found:
            raise SizingError(f"the key {key!r} appears twice")
        found[key] = value
    return found


def load(path):
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"no sizing file {path}")
    try:
        data = json.loads(path.read_text(), object_pairs_hook=_unique)
    except json.JSONDecodeError as error:
        raise SizingError(f"{path} is not JSON: {error}") from None
    except SizingError as error:
        raise SizingError(f"{path}: {error}") from None
    return data


def _number(where, key, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizingError(f"{where}: {key} is not a number: {value!r}")
    return value


def _count(where, key, value):
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise SizingError(f"{where}: {key} must be a whole number of at least 1, got {value!r}")
    return value


def _on_grid(where, key, value):
    # the layout snaps to the grid, so an off-grid size would make LVS compare two different devices
    nanometres = value * 1000
    if abs(nanometres - round(nanometres)) > 1e-6 or round(nanometres) % tech.GRID_NM:
        raise SizingError(f"{where}: {key} = {value} um is off the {tech.GRID_NM} nm grid")


def check_entry(where, entry):
    """The kind of a sizing entry, after refusing what the kit or the layout cannot take."""
    if not isinstance(entry, dict):
        raise SizingError(f"{where} is not a table")
    if "device" not in entry:
        raise SizingError(f"{where} is missing device")
    device = entry["device"]
    if not isinstance(device, str):
        raise SizingError(f"{where}: device is not a name: {device!r}")
    kind = kind_of(device)
    keys = KINDS[kind]["keys"]
    missing = [key for key in keys if key not in entry]
    if missing:
        raise SizingError(f"{where} ({device}) is missing {', '.join(missing)}")
    extra = sorted(set(entry) - set(keys) - {"device"})
    if extra:
        raise SizingError(f"{where} ({device}) has unknown keys {', '.join(extra)}")
    w = _number(where, "w", entry["w"])
    l = _number(where, "l", entry["l"])
    for key, value in (("w", w), ("l", l)):
        _on_grid(where, key, value)

    if kind == "mos":
        _count(where, "fingers", entry["fingers"])
    elif kind == "mim":
        _count(where, "units", entry["units"])

    # the same limits as the primitives that will draw the device
    try:
        if kind == "mos":
            check_device(device, w, l)
        elif kind == "resistor":
            check_resistor(w, l, 1)
        else:
            check_unit(w, l)
    except ValueError as error:
        raise SizingError(f"{where}: {error}") from None
    return kind


def _size(value):
    return format(value, ".10g")


def device_line(name, nodes, entry, kind):
    if len(nodes.split()) != KINDS[kind]["nodes"]:
        raise SizingError(f"{name} has the nodes {nodes!r}, which do not fit a {entry['device']}")
    if kind == "resistor":
        model = f"{tech.RESISTORS[entry['device']]['model']}_{entry['w']:.2f}".replace(".", "p")
        return f"{name} {nodes} {model} l={_size(entry['l'])}"
    if kind == "mos":
        model, count = tech.DEVICES[entry["device"]]["model"], entry["fingers"]
    else:
        model, count = tech.MIMCAPS[entry["device"]]["model"], entry["units"]
    line = f"{name} {nodes} {model} W={_size(entry['w'])} L={_size(entry['l'])}"

    # the kit draws one mismatch sample per mult, and ignores m
    if count > 1:
        line += f" m={count} mult={count}"
    return line


def render(sizing):
    """The netlist text of a sizing table, or SizingError for an entry that is missing, unused or out of range."""
    if not isinstance(sizing, dict):
        raise SizingError("the sizing file does not hold a table")
    expected = {"source", *CELLS}
    missing = sorted(expected - set(sizing))
    if missing:
        raise SizingError(f"the sizing file is missing {', '.join(missing)}")
    extra = sorted(set(sizing) - expected)
    if extra:
        raise SizingError(f"the sizing file has unknown entries {', '.join(extra)}")
    if not isinstance(sizing["source"], str) or not sizing["source"].strip():
        raise SizingError("the sizing file's source must say where its values come from")
    for cell in CELLS:
        if not isinstance(sizing[cell], dict):
            raise SizingError(f"{cell} is not a table")

    used = set()

    def placer(cell):
        def place(name, nodes):
            where = f"{cell}.{name}"
            if name not in sizing[cell]:
                raise SizingError(f"the sizing file has no entry {where}")
            entry = sizing[cell][name]
            kind = check_entry(where, entry)
            used.add(where)
            return device_line(name, nodes, entry, kind)
        return place

    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(HERE), undefined=jinja2.StrictUndefined,
                                     keep_trailing_newline=True, autoescape=False)
    text = environment.get_template(TEMPLATE).render(source=" ".join(sizing["source"].split()),
                                                      **{cell: placer(cell) for cell in CELLS})
    unused = sorted(f"{cell}.{name}" for cell in CELLS for name in sizing[cell] if f"{cell}.{name}" not in used)
    if unused:
        raise SizingError(f"the template has no device {', '.join(unused)}")
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ladcc.ccii.netlist",
                                     description="Renders the conveyor netlist from its template and a sizing file.")
    parser.add_argument("output", help="netlist to write, such as build/netlist/ccii.spice")
    parser.add_argument("--sizing", default=str(SIZING), help="sizing file (default: the package's sizing.json)")
    args = parser.parse_args(argv)
    try:
        text = render(load(args.sizing))
    except SizingError as error:
        print(f"netlist: {error}", file=sys.stderr)
        return 1
    output = Path(args.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    print(f"netlist: wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
