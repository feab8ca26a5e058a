import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from ladcc import tech
from ladcc.checks.spice import (ROOT, CheckError, Scope, assignments, compare as compare_figures, device_model, extract,
                                kit_parameters, read_printed, read_subckt, run_batch)

CELL = "mim_array4"
DEVICE = "sky130_fd_pr__cap_mim_m3_1"
TOP = "TOP"
GROUP = "B4"
TOLERANCE = 0.10
CORNER = "tt"
TEMP = 27
FREQUENCY = 1e6


CapacitanceError = CheckError


@dataclass(frozen=True)
class Mim:
    top: str
    bottom: str
    w: float
    l: float
    m: float


def unit_capacitance(model, kit, w, l):
    instance = {**model.defaults, "w": repr(w), "l": repr(l)}
    return Scope(instance, model.parameters, kit, where=f"{model.name} of {model.source}").value("carea")


def hand_capacitance(w, l, units, corner=CORNER, kit=None):
    """Capacitance of `units` equal units of w by l um from the kit's model, with mismatch at its nominal value."""
    combined = (kit or tech.kit_dir()) / "libs.tech" / "combined"
    parameters, included = kit_parameters(combined / "sky130.lib.spice", corner)
    model_file = combined / "continuous" / "models_capacitors.spice"
    if model_file not in included:
        raise CapacitanceError(f"section {corner} of the kit's library does not include {model_file}")
    return units * unit_capacitance(device_model(model_file, DEVICE), parameters, w, l)


# extracted netlist

SCALES = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def _number(text, line):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)([afpnum]?)", text.lower())
    try:
        value = float(match.group(1)) * SCALES[match.group(2)]
    except (AttributeError, ValueError):
        raise CapacitanceError(f"cannot read {text!r} in the line {line!r}") from None
    if not math.isfinite(value) or value <= 0:
        raise CapacitanceError(f"value {value} in the line {line!r}")
    return value


def read_netlist(path, cell=CELL, top=TOP, group=GROUP):
    """Ports of the extracted cell and its MIM devices between `top` and `group`, top plate first."""
    ports, body = read_subckt(path, cell)

    devices = []
    for line in body:
        words = line.split()
        kind = words[0][0].lower()
        if kind == "c" and len(words) == 4:
            _number(words[3], line)
        elif kind == "x" and len(words) > 3 and words[3].lower() == DEVICE:
            sizes = assignments(" ".join(words[4:]))
            if not {"w", "l"} <= set(sizes):
                raise CapacitanceError(f"{path}: no w or l in the line {line!r}")
            devices.append(Mim(words[1], words[2], _number(sizes["w"], line), _number(sizes["l"], line),
                               _number(sizes.get("m", "1"), line)))
        else:
            raise CapacitanceError(f"{path}: cannot read the line {line!r}")

    for port in (top, group):
        if port not in ports:
            raise CapacitanceError(f"{path}: subcircuit {cell} has no port {port}, only {ports}")
    swapped = [device for device in devices if (device.top, device.bottom) == (group, top)]
    if swapped:
        raise CapacitanceError(f"{path}: {len(swapped)} {DEVICE} devices have their top plate on {group}, "
                               f"expected {top} first")
    found = [device for device in devices if (device.top, device.bottom) == (top, group)]
    if not found:
        raise CapacitanceError(f"{path}: subcircuit {cell} holds no {DEVICE} device between {top} and {group}")
    return ports, found


def read_farads(output):
    return read_printed(output, "farad", "capacitance", "F")


def measure(netlist, cell=CELL, top=TOP, group=GROUP, corner=CORNER, temp=TEMP, library=None, folder=None):
    """Capacitance between `group` and `top` of the extracted cell: AC drive on top, every other port grounded."""
    ports, devices = read_netlist(netlist, cell, top, group)
    library = library or tech.kit_dir() / "libs.tech" / "combined" / "sky130.lib.spice"
    folder = Path(folder or ROOT / "build" / "capacitance")
    nodes = {top: "drive", group: "sense"}
    deck = f"""* {cell} capacitance between {group} and {top}
.lib {library} {corner}
.include {Path(netlist).resolve()}
.temp {temp}
vdrive drive 0 dc 0 ac 1
vsense sense 0 dc 0
xdut {' '.join(nodes.get(port, '0') for port in ports)} {cell}
.control
ac lin 1 {FREQUENCY} {FREQUENCY}
let farad = mag(i(vsense)) / (2 * pi * {FREQUENCY})
print farad
.endc
.end
"""
    return read_farads(run_batch(folder, cell, deck)), devices


def compare(measured, expected, tolerance=TOLERANCE):
    return compare_figures(measured, expected, tolerance, "F")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ladcc.checks.capacitance")
    parser.add_argument("--netlist", help="extracted netlist to read instead of running signoff extract")
    args = parser.parse_args(argv)

    from ladcc import cells
    from ladcc.primitives import shapes
    from ladcc.primitives.mim_array import mim_array

    block = mim_array(shapes.new_layout(), "drawn", **cells.MIM_ARRAY4)
    units = len(block.units(GROUP))
    try:
        expected = hand_capacitance(block.w / 1000, block.l / 1000, units)
        netlist = Path(args.netlist) if args.netlist else extract(CELL)
        measured, devices = measure(netlist)
        error = compare(measured, expected)
    except RuntimeError as failure:
        print(f"capacitance: {failure}", file=sys.stderr)
        return 1
    count = sum(device.m for device in devices)
    print(f"{CELL} {GROUP} to {TOP} at {CORNER} {TEMP} C: {count:g} extracted devices for {units} drawn units, "
          f"extracted {measured * 1e15:.2f} fF, hand calculation {expected * 1e15:.2f} fF, {error:+.2%}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
