import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from ladcc import tech

NEEDED = ("diff", "tap", "poly", "poly_res", "nwell", "nsdm", "psdm")

# a gds stream opens with its HEADER record, 6 bytes long
GDS_HEADER = b"\x00\x06\x00\x02"
PLURAL = {"NMOS gate": "NMOS gates", "PMOS gate": "PMOS gates", "gate": "gates", "resistor body": "resistor bodies"}


class RingError(RuntimeError):
    pass


@dataclass
class Result:
    cell: str
    bare: bool
    counts: dict = field(default_factory=dict)
    failures: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.failures

    def summary(self):
        if self.bare:
            return f"rings: {self.cell}: holds no transistor gate and no resistor body, as listed"
        found = ", ".join(f"{number} {kind if number == 1 else PLURAL[kind]}" for kind, number in self.counts.items() if number)
        return f"rings: {self.cell}: {found}, all in closed rings of their kind"


def read_top(path):
    path = Path(path)
    if not path.is_file():
        raise RingError(f"{path}: no such GDS file")
    with open(path, "rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise RingError(f"{path}: not a GDS file")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RingError(f"{path}: cannot read ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(sorted(top.name for top in tops)) or "none"
        raise RingError(f"{path}: {len(tops)} top cells ({names}), expected one")
    return layout, tops[0]


def flat_layers(layout, top, layers):
    found = {}
    for name in NEEDED:
        if name not in layers:
            raise RingError(f"the layer map has no {name} layer")
        index = layout.find_layer(*layers[name])
        found[name] = kdb.Region() if index is None else kdb.Region(top.begin_shapes_rec(index)).merged()
    return found


def holes(ring):
    found = kdb.Region()
    for polygon in ring.each_merged():
        for index in range(polygon.holes()):
            found.insert(kdb.Polygon(list(polygon.each_point_hole(index))))
    return found.merged()


def inside(polygon, region):
    return (kdb.Region(polygon) - region).is_empty()


def touches(polygon, region):
    return not (kdb.Region(polygon) & region).is_empty()


def devices(flat):
    """Transistor gates and resistor bodies, each with its kind, ordered by position."""
    found = []
    for gate in (flat["poly"] & flat["diff"]).each_merged():
        n_type, p_type = inside(gate, flat["nsdm"]), inside(gate, flat["psdm"])
        kind = "NMOS gate" if n_type and not p_type else "PMOS gate" if p_type and not n_type else "gate"
        found.append((kind, gate))
    for body in (flat["poly"] & flat["poly_res"]).each_merged():
        found.append(("resistor body", body))
    return sorted(found, key=lambda item: (item[1].bbox().left, item[1].bbox().bottom))


def problem(kind, device, flat, ptap_holes):
    """Why a device is not in a closed ring of its kind, or None."""
    if kind == "gate":
        return "has neither nsdm nor psdm alone over it"
    if kind == "PMOS gate":
        if not inside(device, flat["nwell"]):
            return "lies outside an n-well"

        # the ring must sit on the very well that holds the gate
        well = next(polygon for polygon in flat["nwell"].each_merged() if touches(device, kdb.Region(polygon)))
        ntap = flat["tap"] & flat["nsdm"] & kdb.Region(well)
        if not inside(device, holes(ntap)):
            return "lies in no closed n-tap ring on its n-well"
        return None
    if touches(device, flat["nwell"]):
        return "lies in an n-well"
    if not inside(device, ptap_holes):
        return "lies in no closed p-tap ring"
    return None


def check(path, bare_cells=(), layers=None):
    layout, top = read_top(path)
    flat = flat_layers(layout, top, tech.LAYERS if layers is None else layers)
    result = Result(top.name, top.name in bare_cells)
    found = devices(flat)

    def position(device):
        box = device.bbox()
        return f"({(box.left + box.right) / 2 * layout.dbu:.3f}, {(box.bottom + box.top) / 2 * layout.dbu:.3f}) um"

    if result.bare:
        for kind, device in found:
            result.failures.append(f"{kind} at {position(device)} in a cell listed as holding no transistor")
        return result
    if not found:
        raise RingError(f"{path}: {top.name} holds no transistor gate and no resistor body")

    ptap_holes = holes((flat["tap"] & flat["psdm"]) - flat["nwell"])
    for kind, device in found:
        result.counts[kind] = result.counts.get(kind, 0) + 1
        reason = problem(kind, device, flat, ptap_holes)
        if reason:
            result.failures.append(f"{kind} at {position(device)} {reason}")
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ladcc.checks.rings",
                                     description="Every gate and resistor body must lie in a closed guard ring of its kind.")
    parser.add_argument("gds", nargs="+", help="GDS files, one top cell each")
    parser.add_argument("--bare", action="append", default=[], metavar="CELL",
                        help="a cell that must hold no transistor and no resistor body (repeatable)")
    args = parser.parse_args(argv)

    failed, errors, seen = False, False, set()
    for path in args.gds:
        try:
            result = check(path, set(args.bare))
        except RingError as error:
            print(f"rings: {error}", file=sys.stderr)
            errors = True
            continue
        seen.add(result.cell)
        for line in result.failures:
            print(f"rings: {result.cell}: {line}")
        if result.passed:
            print(result.summary())
        failed = failed or not result.passed

    # a stale name in the bare list must not hide that its cell is gone
    for cell in sorted(set(args.bare) - seen):
        print(f"rings: --bare {cell} names no top cell of the given GDS files", file=sys.stderr)
        errors = True
    return 2 if errors else 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
