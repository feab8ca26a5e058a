import argparse
import ast
import math
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from ladcc import tech

ROOT = Path(__file__).resolve().parents[2]
CONFIG = "signoff/ladcc.toml"
CELL = "res_xhigh70"
DEVICE = "sky130_fd_pr__res_xhigh_po"
TOLERANCE = 0.05
DRIVE = 0.1
TEMP = 27
CORNER = "tt"
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


class ResistanceError(RuntimeError):
    pass


# kit model files

def statements(text):
    """SPICE statements with continuations joined and comments dropped, case kept."""
    found = []
    for line in text.splitlines():
        line = line.split(";", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not found:
                raise ResistanceError(f"continuation without a statement: {line}")
            found[-1] += " " + line[1:]
        else:
            found.append(line)
    return found


def assignments(text):
    """name = value pairs of one statement, split only outside braces and parentheses."""
    depth, starts = 0, []
    for match in re.finditer(r"[{}()]|(?<![\w.])([A-Za-z_]\w*)\s*=(?!=)", text):
        token = match.group(0)
        if token in ("{", "("):
            depth += 1
        elif token in ("}", ")"):
            depth -= 1
        elif depth == 0:
            starts.append(match)
    values = {}
    for index, match in enumerate(starts):
        stop = starts[index + 1].start() if index + 1 < len(starts) else len(text)
        values[match.group(1).lower()] = text[match.end():stop].strip()
    return values


def _read(path):
    path = Path(path)
    if not path.is_file():
        raise ResistanceError(f"missing kit file {path}")
    return path.read_text()


def kit_parameters(library, corner=CORNER):
    """Global parameters of one corner of the kit's library file, from the section and its parameter files."""
    library = Path(library)
    lines = statements(_read(library))
    try:
        start = next(index for index, line in enumerate(lines) if line.lower().split() == [".lib", corner])
        stop = next(index for index in range(start, len(lines)) if lines[index].lower().split()[:1] == [".endl"])
    except StopIteration:
        raise ResistanceError(f"{library} has no section {corner}") from None

    values, includes = {}, []
    for line in lines[start + 1:stop]:
        word = line.split()[0].lower()
        if word == ".param":
            values.update(assignments(line[len(word):]))
        elif word == ".include":
            includes.append(line.split(None, 1)[1].strip("'\""))

    # parameter files only, since each model file keeps its parameters inside its subcircuits
    for name in includes:
        if Path(name).name.startswith("parameters_") or Path(name).name == "models_global.spice":
            for line in statements(_read(library.parent / name)):
                if line.split()[0].lower() == ".param":
                    values.update(assignments(line[len(".param"):]))
    return values, [library.parent / name for name in includes]


@dataclass
class Model:
    name: str
    source: Path
    defaults: dict
    parameters: dict


def device_model(path, name=DEVICE):
    lines = statements(_read(path))
    for index, line in enumerate(lines):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            break
    else:
        raise ResistanceError(f"{path} has no subcircuit {name}")

    defaults, parameters = assignments(line), {}
    for line in lines[index + 1:]:
        keyword = line.split()[0].lower()
        if keyword == ".ends":
            return Model(name, Path(path), defaults, parameters)
        if keyword == ".param":
            parameters.update(assignments(line[len(".param"):]))
    raise ResistanceError(f"{path}: subcircuit {name} has no .ends")


def _nominal(mean, *spread):
    return mean


FUNCTIONS = {"max": max, "min": min, "abs": abs, "sqrt": math.sqrt, "log": math.log, "exp": math.exp,
             "gauss": _nominal, "agauss": _nominal}
OPERATORS = {ast.Add: lambda a, b: a + b, ast.Sub: lambda a, b: a - b, ast.Mult: lambda a, b: a * b,
             ast.Div: lambda a, b: a / b, ast.Pow: lambda a, b: a ** b}


class Scope:
    """Evaluates kit expressions on demand, with statistical functions at their nominal value."""

    def __init__(self, *tables, where=""):
        self.tables = tables
        self.where = where
        self.cache = {}

    def value(self, name, pending=()):
        name = name.lower()
        if name in self.cache:
            return self.cache[name]
        if name in pending:
            raise ResistanceError(f"parameter {name} depends on itself in {self.where}")
        for table in self.tables:
            if name in table:
                self.cache[name] = self.evaluate(table[name], pending + (name,))
                return self.cache[name]
        raise ResistanceError(f"parameter {name} is not defined in {self.where}")

    def evaluate(self, text, pending=()):
        source = text.strip().replace("{", "(").replace("}", ")").strip("'")
        try:
            tree = ast.parse(source, mode="eval")
        except SyntaxError:
            raise ResistanceError(f"cannot read the expression {text!r} in {self.where}") from None
        return self._node(tree.body, text, pending)

    def _node(self, node, text, pending):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            return self.value(node.id, pending)
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            operand = self._node(node.operand, text, pending)
            return -operand if isinstance(node.op, ast.USub) else operand
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](self._node(node.left, text, pending), self._node(node.right, text, pending))
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id.lower() in FUNCTIONS:
            return FUNCTIONS[node.func.id.lower()](*(self._node(argument, text, pending) for argument in node.args))
        raise ResistanceError(f"cannot evaluate {ast.unparse(node)!r} of {text!r} in {self.where}")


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
    return segments * segment_resistance(device_model(model_file), parameters, w, l)


# extracted netlist

def extract(cell=CELL, config=CONFIG):
    try:
        result = subprocess.run(["signoff", "extract", config, cell], cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError:
        raise ResistanceError("signoff is not on the PATH") from None
    if result.returncode:
        raise ResistanceError(f"signoff extract {cell} failed:\n{result.stdout}{result.stderr}")
    return ROOT / "build" / "extracted" / f"{cell}.spice"


def read_netlist(path, cell=CELL):
    path = Path(path)
    if not path.is_file():
        raise ResistanceError(f"no extracted netlist {path}")
    lines = statements(path.read_text())
    heads = [index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", cell]]
    if len(heads) != 1:
        raise ResistanceError(f"{path} holds {len(heads)} subcircuits {cell}, expected exactly one")
    ports = [word for word in lines[heads[0]].split()[2:] if "=" not in word]
    resistors = 0
    for line in lines[heads[0] + 1:]:
        words = line.split()
        if words[0].lower() == ".ends":
            break
        if words[0][0] in "xX" and any(word.lower().startswith(DEVICE) for word in words[1:]):
            resistors += 1
    else:
        raise ResistanceError(f"{path}: subcircuit {cell} has no .ends")
    if resistors == 0:
        raise ResistanceError(f"{path}: subcircuit {cell} holds no {DEVICE} device")
    for port in ("A", "B", "VSS"):
        if port not in ports:
            raise ResistanceError(f"{path}: subcircuit {cell} has no port {port}, only {ports}")
    return ports, resistors


def read_ohms(output):
    for line in output.splitlines():
        if re.search(r"\berror\b", line, re.I):
            raise ResistanceError(f"ngspice: {line.strip()}")
    found = re.findall(r"^ohm\s*=\s*(\S+)\s*$", output, re.M)
    if len(found) != 1:
        raise ResistanceError(f"ngspice printed {len(found)} resistance lines, expected exactly one")
    try:
        ohms = float(found[0])
    except ValueError:
        raise ResistanceError(f"cannot read the resistance {found[0]!r}") from None
    if not math.isfinite(ohms) or ohms <= 0:
        raise ResistanceError(f"resistance of {ohms} ohm")
    return ohms


def measure(netlist, cell=CELL, corner=CORNER, temp=TEMP, library=None, folder=None):
    """A-B resistance of the extracted cell at a small DC drive, with B and VSS grounded."""
    ports, _ = read_netlist(netlist, cell)
    library = library or tech.kit_dir() / "libs.tech" / "combined" / "sky130.lib.spice"
    folder = Path(folder or ROOT / "build" / "resistance")
    folder.mkdir(parents=True, exist_ok=True)
    nodes = {"A": "drive", "B": "0", "VSS": "0"}
    deck = folder / f"{cell}.spice"
    deck.write_text(f"""* {cell} resistance between A and B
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
""")

    # a .spiceinit in the run folder keeps the user's own out of the run
    (folder / ".spiceinit").write_text(SPICEINIT)
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise ResistanceError("ngspice is not on the PATH") from None
    output = result.stdout + result.stderr
    (folder / f"{cell}.log").write_text(output)
    if result.returncode:
        raise ResistanceError(f"ngspice exited with {result.returncode}, see {folder / f'{cell}.log'}")
    return read_ohms(output)


def compare(measured, expected, tolerance=TOLERANCE):
    error = measured / expected - 1
    if not math.isfinite(error) or abs(error) > tolerance:
        raise ResistanceError(f"extracted {measured:.6g} ohm is {error:+.2%} from the hand calculation of {expected:.6g} ohm")
    return error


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
        netlist = Path(args.netlist) if args.netlist else extract()
        measured = measure(netlist)
        error = compare(measured, expected)
    except RuntimeError as failure:
        print(f"resistance: {failure}", file=sys.stderr)
        return 1
    print(f"{CELL} at {CORNER} {TEMP} C: extracted {measured:.1f} ohm, hand calculation {expected:.1f} ohm, {error:+.2%}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
