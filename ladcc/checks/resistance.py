import argparse
import sys
from pathlib import Path

from ladcc import tech
from ladcc.checks.spice import (ROOT, CheckError, Scope, compare as compare_figures, device_model, extract,
                                kit_parameters, read_printed, read_subckt, run_batch)

CELL = "res_xhigh70"
DEVICE = "sky130_fd_pr__res_xhigh_po"
TOLERANCE = 0.05
DRIVE = 0.1
TEMP = 27
CORNER = "tt"
ResistanceError = CheckError


def segment_resistance(model, kit, w, l):
    instance = {**model.defaults, "w": repr(w), "l": repr(l)}
    scope = Scope(instance, model.parameters, kit, where=f"{model.name} of {model.source}")
    return 2 * scope.value("rhead") + scope.value("rbody")


def hand_resistance(w, l, segments, corner=CORNER, kit=None):
    """Series resistance of `segments` equal bars of w by l um from the kit's model equations.

    The temperature coefficients are left out. At 27 C the heads move by under 0.1 %, and ngspice
    drops the body's tc1 because its resistance is a voltage-dependent expression.
    """
    combined = (kit or tech.kit_dir()) / "libs.tech" / "combined"
    parameters, included = kit_parameters(combined / "sky130.lib.spice", corner)
    model_file = combined / "continuous" / "models_resistors.spice"
    if model_file not in included:
        raise ResistanceError(f"section {corner} of the kit's library does not include {model_file}")
    return segments * segment_resistance(device_model(model_file, DEVICE), parameters, w, l)


# extracted netlist

def read_netlist(path, cell=CELL):
    ports, body = read_subckt(path, cell)
    resistors = 0
    for line in body:
        words = line.split()
        if words[0][0] in "xX" and any(word.lower().startswith(DEVICE) for word in words[1:]):
            resistors += 1
    if resistors == 0:
        raise ResistanceError(f"{path}: subcircuit {cell} holds no {DEVICE} device")
    for port in ("A", "B", "VSS"):
        if port not in ports:
            raise ResistanceError(f"{path}: subcircuit {cell} has no port {port}, only {ports}")
    return ports, resistors


def read_ohms(output):
    return read_printed(output, "ohm", "resistance", "ohm")


def measure(netlist, cell=CELL, corner=CORNER, temp=TEMP, library=None, folder=None):
    """A-B resistance of the extracted cell at a small DC drive, with B and VSS grounded."""
    ports, _ = read_netlist(netlist, cell)
    library = library or tech.kit_dir() / "libs.tech" / "combined" / "sky130.lib.spice"
    folder = Path(folder or ROOT / "build" / "resistance")
    nodes = {"A": "drive", "B": "0", "VSS": "0"}
    deck = f"""* {cell} resistance between A and B
.lib {library} {corner}
.include {Path(netlist).resolve()}
.temp {temp}
vdrive drive 0 {DRIVE}
xdut {' '.join(nodes.get(port, port) for port in ports)} {cell}
.control
op
let ohm = v(drive) / (-i(vdrive))
print ohm
.endc
.end
"""
    return read_ohms(run_batch(folder, cell, deck))


def compare(measured, expected, tolerance=TOLERANCE):
    return compare_figures(measured, expected, tolerance, "ohm")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ladcc.checks.resistance")
    parser.add_argument("--netlist", help="extracted netlist to read instead of running signoff extract")
    args = parser.parse_args(argv)

    from ladcc import cells
    from ladcc.primitives import shapes
    from ladcc.primitives.resistor import resistor

    block = resistor(shapes.new_layout(), "drawn", **cells.RES_XHIGH70)
    try:
        expected = hand_resistance(block.w / 1000, block.l / 1000, block.segments)
        netlist = Path(args.netlist) if args.netlist else extract(CELL)
        measured = measure(netlist)
        error = compare(measured, expected)
    except RuntimeError as failure:
        print(f"resistance: {failure}", file=sys.stderr)
        return 1
    print(f"{CELL} at {CORNER} {TEMP} C: extracted {measured:.1f} ohm, hand calculation {expected:.1f} ohm, {error:+.2%}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
