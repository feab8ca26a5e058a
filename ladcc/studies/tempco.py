import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

from ladcc import tech
from ladcc.checks.spice import CheckError, Scope, assignments, device_model, kit_parameters, statements
from ladcc.studies import collect

DEVICE = "sky130_fd_pr__res_xhigh_po"
TOLERANCE = 0.01
RESISTOR = re.compile(r"(?i)\bsky130_fd_pr__res_xhigh_po_(\d)p(\d+)\b.*?\bl\s*=\s*\{\s*([\d.]+)\s*\*\s*rtc\s*\}")


class TempcoError(CheckError):
    pass


# kit files

def model_folder(kit=None):
    return (kit or tech.kit_dir()) / "libs.tech" / "combined"


def corner_parameters(process, res, kit=None):
    """Global parameters of a sign-off corner, with the resistor file swapped for res "high" or "low"."""
    folder = model_folder(kit)
    values, included = kit_parameters(folder / "sky130.lib.spice", process)
    if res in ("high", "low"):
        nominal = [path for path in included if path.name == "parameters_res_nom.spice"]
        if len(nominal) != 1:
            raise TempcoError(f"section {process} of the kit's library does not include parameters_res_nom.spice once")
        replacement = nominal[0].with_name(f"parameters_res_{res}.spice")
        if not replacement.is_file():
            raise TempcoError(f"missing kit file {replacement}")
        for line in statements(replacement.read_text()):
            if line.split()[0].lower() == ".param":
                values.update(assignments(line[len(".param"):]))
    elif res != "typ":
        raise TempcoError(f"unknown resistor corner {res!r}")
    return values


def temperature_cards(path, name=DEVICE):
    """tc1, tc2 and tnom of each .model card inside the kit's subcircuit `name`."""
    path = Path(path)
    if not path.is_file():
        raise TempcoError(f"missing kit file {path}")
    cards, inside = {}, False
    for line in statements(path.read_text()):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == name.lower()
        elif keyword == ".ends":
            inside = False
        elif inside and keyword == ".model" and len(words) > 2:
            cards[words[1].lower()] = assignments(line)
    for card in ("resbody", "reshead"):
        if card not in cards or not {"tc1", "tc2", "tnom"} <= cards[card].keys():
            raise TempcoError(f"{path}: {name} has no .model {card} with tc1, tc2 and tnom")
    return cards


def factor(card, scope, temp):
    change = temp - scope.evaluate(card["tnom"])
    return 1 + scope.evaluate(card["tc1"]) * change + scope.evaluate(card["tc2"]) * change ** 2


# figures

def body_factor(process, res, temp, kit=None):
    """The factor by which the resistor body moves from its model value at temp, which ngspice 45 leaves out."""
    model_file = model_folder(kit) / "continuous" / "models_resistors.spice"
    scope = Scope(corner_parameters(process, res, kit), where=f"{DEVICE} of {model_file}")
    return factor(temperature_cards(model_file)["resbody"], scope, temp)


def hand_resistance(w, l, process, res, temp, body=True, kit=None):
    """Resistance from the kit's equations, heads with their coefficient, the body with or without its own."""
    model_file = model_folder(kit) / "continuous" / "models_resistors.spice"
    model = device_model(model_file, DEVICE)
    instance = {**model.defaults, "w": repr(w), "l": repr(l)}
    scope = Scope(instance, model.parameters, corner_parameters(process, res, kit), where=f"{DEVICE} of {model_file}")
    cards = temperature_cards(model_file)
    head = 2 * scope.value("rhead") * factor(cards["reshead"], scope, temp)
    return head + scope.value("rbody") * (factor(cards["resbody"], scope, temp) if body else 1)


def corners(limits):
    """(name, process, res, temp) of every corner of a limits file."""
    path = Path(limits)
    if not path.is_file():
        raise TempcoError(f"no limits file {path}")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise TempcoError(f"{path}: {error}") from None
    found = []
    for entry in table.get("corner", []):
        try:
            found.append((entry["name"], entry["process"], entry.get("res", "typ"), float(entry["temp"])))
        except (KeyError, TypeError, ValueError):
            raise TempcoError(f"{path}: a corner lacks its name, process or temp: {entry}") from None
    if not found:
        raise TempcoError(f"{path} has no [[corner]]")
    return found


def factors(limits, kit=None):
    return [(name, body_factor(process, res, temp, kit)) for name, process, res, temp in corners(limits)]


def cell_resistor(path):
    """Width and unscaled length of the one res_xhigh_po whose l is written as {L*rtc} in a cell."""
    path = Path(path)
    if not path.is_file():
        raise TempcoError(f"no cell file {path}")
    found = [RESISTOR.search(line) for line in statements(path.read_text())]
    found = [match for match in found if match]
    if len(found) != 1:
        raise TempcoError(f"{path} holds {len(found)} res_xhigh_po with l={{L*rtc}}, expected exactly one")
    whole, part, length = found[0].groups()
    return float(f"{whole}.{part}"), float(length)


def simulated(records, bench, corner, rtc):
    """r_ohm of the one record of a bench at a corner that ran with this rtc."""
    found = []
    for record in records:
        at = dict(record.at)
        if record.bench == bench and record.corner == corner and "rtc" in at:
            if math.isclose(collect.number(at["rtc"], record.key), rtc, rel_tol=1e-5):
                found.append(record)
    if len(found) != 1:
        raise TempcoError(f"{len(found)} records of {bench} at {corner} with rtc={rtc:.6g}, expected one")
    if "r_ohm" not in found[0].figures:
        raise TempcoError(f"{bench} at {found[0].key} printed no r_ohm")
    return found[0].figures["r_ohm"]


def compare(measured, expected, tolerance=TOLERANCE):
    error = measured / expected - 1
    if not math.isfinite(error) or abs(error) > tolerance:
        raise TempcoError(f"simulated {measured:.6g} ohm is {error:+.2%} from the hand calculation of {expected:.6g} ohm")
    return error


def check(records, bench, corner, cell, limits, kit=None):
    """Rows of the comparison at one corner: flat kit model against its hand value, then the emulated one."""
    table = {name: (process, res, temp) for name, process, res, temp in corners(limits)}
    if corner not in table:
        raise TempcoError(f"no corner {corner} in {limits}")
    process, res, temp = table[corner]
    w, l = cell_resistor(cell)
    rtc = body_factor(process, res, temp, kit)
    flat = simulated(records, bench, corner, 1.0)
    emulated = simulated(records, bench, corner, float(f"{rtc:.6g}"))
    model = hand_resistance(w, l, process, res, temp, False, kit)
    real = hand_resistance(w, l, process, res, temp, True, kit)
    return [("kit model, flat", 1.0, flat, model, compare(flat, model)),
            ("coefficient emulated", rtc, emulated, real, compare(emulated, real)),
            ("kit model against the coefficient (not gated)", 1.0, flat, real, flat / real - 1)]


def table(rows, title):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", "",
             "   * - resistor", "     - rtc", "     - simulated (ohm)", "     - hand calculation (ohm)", "     - difference"]
    for label, scale, measured, expected, error in rows:
        lines += [f"   * - {label}", f"     - {scale:.6g}", f"     - {measured:.6g}", f"     - {expected:.6g}", f"     - {error:+.2%}"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ladcc.studies.tempco")
    commands = parser.add_subparsers(dest="command", required=True)
    listing = commands.add_parser("factors", help="print each corner's body factor as 'corner rtc'")
    listing.add_argument("limits")
    checking = commands.add_parser("check", help="compare simulated r_ohm with the kit's equations at one corner")
    checking.add_argument("output", nargs="+", help="what signoff sim printed, saved to files")
    checking.add_argument("--bench", required=True)
    checking.add_argument("--corner", required=True)
    checking.add_argument("--cell", required=True, help="the cell's schematic, for the resistor's size")
    checking.add_argument("--limits", required=True)
    checking.add_argument("--title", required=True)
    args = parser.parse_args(argv)
    try:
        if args.command == "factors":
            for name, scale in factors(args.limits):
                print(f"{name} {scale:.6g}")
            return 0
        records = []
        for name in args.output:
            path = Path(name)
            if not path.is_file():
                raise TempcoError(f"no file {path}")
            records += collect.parse(path.read_text(), str(path))
        print(table(check(records, args.bench, args.corner, args.cell, args.limits), args.title), end="")
    except RuntimeError as failure:
        print(f"tempco: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
