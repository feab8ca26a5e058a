import ast
import math
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CONFIG = "signoff/ladcc.toml"
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


class CheckError(RuntimeError):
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
                raise CheckError(f"continuation without a statement: {line}")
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
        raise CheckError(f"missing kit file {path}")
    return path.read_text()


def kit_parameters(library, corner="tt"):
    """Global parameters of one corner of the kit's library file, from the section and its parameter files."""
    library = Path(library)
    lines = statements(_read(library))
    try:
        start = next(index for index, line in enumerate(lines) if line.lower().split() == [".lib", corner])
        stop = next(index for index in range(start, len(lines)) if lines[index].lower().split()[:1] == [".endl"])
    except StopIteration:
        raise CheckError(f"{library} has no section {corner}") from None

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


def device_model(path, name):
    lines = statements(_read(path))
    for index, line in enumerate(lines):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            break
    else:
        raise CheckError(f"{path} has no subcircuit {name}")

    defaults, parameters = assignments(line), {}
    for line in lines[index + 1:]:
        keyword = line.split()[0].lower()
        if keyword == ".ends":
            return Model(name, Path(path), defaults, parameters)
        if keyword == ".param":
            parameters.update(assignments(line[len(".param"):]))
    raise CheckError(f"{path}: subcircuit {name} has no .ends")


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
            raise CheckError(f"parameter {name} depends on itself in {self.where}")
        for table in self.tables:
            if name in table:
                self.cache[name] = self.evaluate(table[name], pending + (name,))
                return self.cache[name]
        raise CheckError(f"parameter {name} is not defined in {self.where}")

    def evaluate(self, text, pending=()):
        source = text.strip().replace("{", "(").replace("}", ")").strip("'")
        try:
            tree = ast.parse(source, mode="eval")
        except SyntaxError:
            raise CheckError(f"cannot read the expression {text!r} in {self.where}") from None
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
        raise CheckError(f"cannot evaluate {ast.unparse(node)!r} of {text!r} in {self.where}")


def extract(cell, config=CONFIG):
    try:
        result = subprocess.run(["signoff", "extract", config, cell], cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError:
        raise CheckError("signoff is not on the PATH") from None
    if result.returncode:
        raise CheckError(f"signoff extract {cell} failed:\n{result.stdout}{result.stderr}")
    return ROOT / "build" / "extracted" / f"{cell}.spice"


def read_subckt(path, cell):
    """Ports and body statements of the one subcircuit `cell` of an extracted netlist."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no extracted netlist {path}")
    lines = statements(path.read_text())
    heads = [index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", cell]]
    if len(heads) != 1:
        raise CheckError(f"{path} holds {len(heads)} subcircuits {cell}, expected exactly one")
    ports = [word for word in lines[heads[0]].split()[2:] if "=" not in word]
    for index in range(heads[0] + 1, len(lines)):
        if lines[index].split()[0].lower() == ".ends":
            return ports, lines[heads[0] + 1:index]
    raise CheckError(f"{path}: subcircuit {cell} has no .ends")


def run_batch(folder, name, deck):
    """Runs one deck in batch ngspice in its own folder and returns what it printed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.spice"
    path.write_text(deck)

    # a .spiceinit in the run folder keeps the user's own out of the run
    (folder / ".spiceinit").write_text(SPICEINIT)
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise CheckError("ngspice is not on the PATH") from None
    output = result.stdout + result.stderr
    log = folder / f"{name}.log"
    log.write_text(output)
    if result.returncode:
        raise CheckError(f"ngspice exited with {result.returncode}, see {log}")
    return output


def read_printed(output, name, what, unit):
    """The one positive value that ngspice printed as `name = value`."""
    for line in output.splitlines():
        if re.search(r"\berror\b", line, re.I):
            raise CheckError(f"ngspice: {line.strip()}")
    found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", output, re.M)
    if len(found) != 1:
        raise CheckError(f"ngspice printed {len(found)} {what} lines, expected exactly one")
    try:
        value = float(found[0])
    except ValueError:
        raise CheckError(f"cannot read the {what} {found[0]!r}") from None
    if not math.isfinite(value) or value <= 0:
        raise CheckError(f"{what} of {value} {unit}")
    return value


def compare(measured, expected, tolerance, unit):
    error = measured / expected - 1
    if not math.isfinite(error) or abs(error) > tolerance:
        raise CheckError(f"extracted {measured:.6g} {unit} is {error:+.2%} from the hand calculation of {expected:.6g} {unit}")
    return error
