import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

NAME = re.compile(r"^[A-Za-z_]\w*$")
KIT_MOS = re.compile(r"(?i)^sky130_fd_pr__[np]fet_\w+$")
ASSIGNMENT = re.compile(r"\s*=\s*")


class OffsetError(RuntimeError):
    pass


@dataclass
class Statement:
    lines: list
    subcircuit: str = None

    @property
    def text(self):
        joined = " ".join([self.lines[0].strip()] + [line.strip()[1:].strip() for line in self.lines[1:]])
        return joined.split(";", 1)[0].strip()

    @property
    def words(self):
        return split(ASSIGNMENT.sub("=", self.text))


@dataclass
class Subcircuit:
    header: Statement
    body: list = field(default_factory=list)
    added: list = field(default_factory=list)


# netlist

def split(text):
    """Words of a statement, with spaces inside braces and quotes kept."""
    words, word, depth, quoted = [], "", 0, False
    for character in text:
        if character == "'":
            quoted = not quoted
        elif character == "{" and not quoted:
            depth += 1
        elif character == "}" and not quoted:
            depth -= 1
            if depth < 0:
                raise OffsetError(f"unbalanced braces in {text!r}")
        if character.isspace() and not depth and not quoted:
            if word:
                words.append(word)
            word = ""
        else:
            word += character
    if depth or quoted:
        raise OffsetError(f"unbalanced braces or quotes in {text!r}")
    return words + ([word] if word else [])


def parse(text):
    """Statements in file order, with continuation lines kept together, and the subcircuits by lower-case name."""
    items, subcircuits, current = [], {}, None
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("+"):
            if not items or not isinstance(items[-1], Statement):
                raise OffsetError(f"continuation without a statement: {line!r}")
            items[-1].lines.append(line)
            continue
        if not stripped or stripped.startswith("*"):
            items.append(line)
            continue
        items.append(Statement([line]))

    for item in items:
        if not isinstance(item, Statement):
            continue
        words = item.words
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise OffsetError(f"subcircuit {current} has no .ends before {item.text!r}")
            if len(words) < 2 or not NAME.match(words[1]) or not readable(words):
                raise OffsetError(f"cannot read the subcircuit line {item.text!r}")
            current = words[1].lower()
            if current in subcircuits:
                raise OffsetError(f"subcircuit {words[1]} is defined twice")
            subcircuits[current] = Subcircuit(item)
        elif keyword == ".ends":
            if current is None:
                raise OffsetError(f".ends without a subcircuit: {item.text!r}")
            current = None
        elif current is not None:
            item.subcircuit = current
            subcircuits[current].body.append(item)
    if current is not None:
        raise OffsetError(f"subcircuit {current} has no .ends")
    return items, subcircuits


def readable(words):
    """Whether a statement's words are nodes first, then name=value pairs only."""
    first = next((index for index, word in enumerate(words) if "=" in word), len(words))
    for word in words[first:]:
        name, equals, value = word.partition("=")
        if not equals or not NAME.match(name) or not value or "=" in re.sub(r"\{[^}]*\}", "", value):
            return False
    return True


def positional(words):
    return [word for word in words if "=" not in word]


def parameters(statement):
    return {word.split("=", 1)[0].lower() for word in statement.words[1:] if "=" in word}


def nets(subcircuit):
    found = {word.lower() for word in positional(subcircuit.header.words[2:])}
    for statement in subcircuit.body:
        if statement.words[0][0].lower() in "mx":
            found.update(word.lower() for word in positional(statement.words)[1:-1])
        elif not statement.words[0].startswith("."):
            found.update(word.lower() for word in positional(statement.words[1:3]))
    return found


def find(subcircuits, instance):
    found = [statement for subcircuit in subcircuits.values() for statement in subcircuit.body
             if statement.words[0].lower() == instance.lower()]
    if not found:
        raise OffsetError(f"no instance {instance} inside a subcircuit")
    if len(found) > 1:
        raise OffsetError(f"instance {instance} appears {len(found)} times")
    return found[0]


# edits

def add_parameter(subcircuit, parameter):
    if parameter.lower() in subcircuit.added:
        return
    if parameter.lower() in parameters(subcircuit.header):
        raise OffsetError(f"subcircuit {subcircuit.header.words[1]} already has a parameter {parameter}")
    subcircuit.header.lines = [subcircuit.header.text + f" {parameter}=0"]
    subcircuit.added.append(parameter.lower())


def carry(subcircuits, start, parameter, top, passed):
    """Add the parameter to start and to every subcircuit above it, each instance passing it down."""
    add_parameter(subcircuits[start], parameter)
    carriers, changed = {start}, True
    while changed:
        changed = False
        for name, subcircuit in subcircuits.items():
            for statement in subcircuit.body:
                words = statement.words
                if words[0][0].lower() != "x" or positional(words)[-1].lower() not in carriers:
                    continue
                if not readable(words):
                    raise OffsetError(f"cannot read the instance {statement.text!r}")
                key = (id(statement), parameter.lower())
                if key not in passed:
                    if parameter.lower() in parameters(statement):
                        raise OffsetError(f"{statement.text!r} already sets {parameter}")
                    statement.lines = [statement.text + f" {parameter}={{{parameter}}}"]
                    passed.add(key)
                if name not in carriers:
                    add_parameter(subcircuit, parameter)
                    carriers.add(name)
                    changed = True
    if top.lower() not in carriers:
        raise OffsetError(f"subcircuit {top} does not contain {start}")


def insert_source(items, subcircuits, instance, parameter, top, passed):
    """Move the gate of one instance to a new net, joined to the old gate by a source of value {parameter}."""
    if not NAME.match(parameter):
        raise OffsetError(f"{parameter!r} is not a parameter name")
    statement = find(subcircuits, instance)
    words = statement.words
    nodes = positional(words)
    if not readable(words) or len(nodes) < 6:
        raise OffsetError(f"cannot read the MOS device {statement.text!r}")
    if words[0][0].lower() != "m" and not (words[0][0].lower() == "x" and KIT_MOS.match(nodes[-1])):
        raise OffsetError(f"{words[0]} is not a MOS device of the kit or an M element")
    subcircuit = subcircuits[statement.subcircuit]
    gate = nodes[2]
    net = f"{words[0].lower()}_gate"
    source = f"V{words[0]}OFF"
    if net in nets(subcircuit) or any(other.words[0].lower() == source.lower() for other in subcircuit.body):
        raise OffsetError(f"{net} or {source} already exists in {statement.subcircuit}")

    position = [index for index, word in enumerate(words) if "=" not in word][2]
    words[position] = net
    statement.lines = [" ".join(words)]
    items.insert(items.index(statement) + 1, Statement([f"{source} {net} {gate} {{{parameter}}}"], statement.subcircuit))
    carry(subcircuits, statement.subcircuit, parameter, top, passed)


def write(items):
    lines = []
    for item in items:
        lines += item.lines if isinstance(item, Statement) else [item]
    return "\n".join(lines) + "\n"


def gate_offsets(text, gates, top="ccii"):
    items, subcircuits = parse(text)
    if top.lower() not in subcircuits:
        raise OffsetError(f"the netlist has no subcircuit {top}")
    passed = set()
    for instance, parameter in gates:
        insert_source(items, subcircuits, instance, parameter, top, passed)
    return write(items)


def gate(text):
    instance, equals, parameter = text.partition("=")
    if not equals or not NAME.match(instance) or not NAME.match(parameter):
        raise argparse.ArgumentTypeError(f"{text!r} is not INSTANCE=PARAMETER")
    return instance, parameter


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ladcc.studies.gate_offset")
    parser.add_argument("netlist", help="candidate netlist to copy")
    parser.add_argument("out", help="the copy with a source in series with each named gate")
    parser.add_argument("--gate", type=gate, action="append", required=True, metavar="INSTANCE=PARAMETER",
                        help="device whose gate gets a source of value {PARAMETER}, default 0")
    parser.add_argument("--top", default="ccii", help="subcircuit that a deck instantiates")
    args = parser.parse_args(argv)
    source = Path(args.netlist)
    if not source.is_file():
        print(f"gate_offset: no file {source}", file=sys.stderr)
        return 1
    try:
        text = gate_offsets(source.read_text(), args.gate, args.top)
    except OffsetError as failure:
        print(f"gate_offset: {failure}", file=sys.stderr)
        return 1
    shown = " ".join(f"--gate {instance}={parameter}" for instance, parameter in args.gate)
    Path(args.out).write_text(f"* generated by python -m ladcc.studies.gate_offset {source} {shown}, do not edit\n" + text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
