import argparse
import math
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from ladcc import tech
from ladcc.checks.resistance import (ROOT, SPICEINIT, Scope, assignments, device_model, extract, kit_parameters,
                                     statements)

CELL = "mim_array4"
DEVICE = "sky130_fd_pr__cap_mim_m3_1"
TOP = "TOP"
GROUP = "B4"
TOLERANCE = 0.10
CORNER = "tt"
TEMP = 27
FREQUENCY = 1e6


class CapacitanceError(RuntimeError):
    pass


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
    path = Path(path)
    if not path.is_file():
        raise CapacitanceError(f"no extracted netlist {path}")
    lines = statements(path.read_text())
    heads = [index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", cell]]
    if len(heads) != 1:
        raise CapacitanceError(f"{path} holds {len(heads)} subcircuits {cell}, expected exactly one")
    ports = [word for word in lines[heads[0]].split()[2:] if "=" not in word]

    devices = []
    for line in lines[heads[0] + 1:]:
        words = line.split()
        kind = words[0][0].lower()
        if words[0].lower() == ".ends":
            break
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
    else:
        raise CapacitanceError(f"{path}: subcircuit {cell} has no .ends")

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
    for line in output.splitlines():
        if re.search(r"\berror\b", line, re.I):
            raise CapacitanceError(f"ngspice: {line.strip()}")
    found = re.findall(r"^farad\s*=\s*(\S+)\s*$", output, re.M)
    if len(found) != 1:
        raise CapacitanceError(f"ngspice printed {len(found)} capacitance lines, expected exactly one")
    try:
        farads = float(found[0])
    except ValueError:
        raise CapacitanceError(f"cannot read the capacitance {found[0]!r}") from None
    if not math.isfinite(farads) or farads <= 0:
        raise CapacitanceError(f"capacitance of {farads} F")
    return farads


def measure(netlist, cell=CELL, top=TOP, group=GROUP, corner=CORNER, temp=TEMP, library=None, folder=None):
    """Capacitance between `group` and `top` of the extracted cell: AC drive on top, every other port grounded."""
    ports, devices = read_netlist(netlist, cell, top, group)
    library = library or tech.kit_dir() / "libs.tech" / "combined" / "sky130.lib.spice"
    folder = Path(folder or ROOT / "build" / "capacitance")
    folder.mkdir(parents=True, exist_ok=True)
    nodes = {top: "drive", group: "sense"}
    deck = folder / f"{cell}.spice"
    deck.write_text(f"""* {cell} capacitance between {group} and {top}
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
""")

    # a .spiceinit in the run folder keeps the user's own out of the run
    (folder / ".spiceinit").write_text(SPICEINIT)
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise CapacitanceError("ngspice is not on the PATH") from None
    output = result.stdout + result.stderr
    (folder / f"{cell}.log").write_text(output)
    if result.returncode:
        raise CapacitanceError(f"ngspice exited with {result.returncode}, see {folder / f'{cell}.log'}")
    return read_farads(output), devices


def compare(measured, expected, tolerance=TOLERANCE):
    error = measured / expected - 1
    if not math.isfinite(error) or abs(error) > tolerance:
        raise CapacitanceError(f"extracted {measured:.6g} F is {error:+.2%} from the hand calculation "
                               f"of {expected:.6g} F")
    return error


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
