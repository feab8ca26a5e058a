from dataclasses import dataclass, field

import klayout.db as kdb

from ladcc import tech
from ladcc.primitives.mos import BUS_PITCH, BUS_WIDTH, check_device, finger_row
from ladcc.primitives.shapes import Box, new_cell, rect

PATTERNS = ("ABBA", "AB/BA")
ROW_GAP = BUS_PITCH - BUS_WIDTH


@dataclass
class DiffPair:
    cell: object
    patterns: list
    buses: dict
    rows: list = field(default_factory=list)
    offsets: list = field(default_factory=list)


def unit_order(pattern, units):
    """Unit order of each row for `units` units per device, without the end dummies."""
    if pattern not in PATTERNS:
        raise ValueError(f"unknown pattern {pattern!r}, expected one of {PATTERNS}")
    if isinstance(units, bool) or not isinstance(units, int) or units < 1:
        raise ValueError(f"a pair needs a whole number of units per device of at least 1, got {units!r}")
    if units % 2:
        if pattern == "ABBA":
            raise ValueError(f"{units} units per device cannot be common-centroid in one row, ABBA needs an even count")
        raise ValueError(f"AB/BA puts half of each device's units in each row, so it needs an even count, got {units}")
    if pattern == "ABBA":
        return ["ABBA" * (units // 2)]
    first = ("ABBA" * units)[:units]
    return [first, first.translate(str.maketrans("AB", "BA"))]


def diff_pair(layout, name, device, w, l, units, pattern="ABBA", gates=("GA", "GB"), drains=("DA", "DB"),
              source="S", well=True):
    """Common-centroid pair with a shared source. A unit is two fingers around one drain."""
    check_device(device, w, l)
    orders = unit_order(pattern, units)
    spare = f"{source}_dummy"
    if len({*gates, *drains, source, spare}) != 6:
        raise ValueError(f"a pair needs five distinct nets, got {gates}, {drains}, {source}")
    nets = {"gate": dict(zip("AB", gates)), "drain": dict(zip("AB", drains)), "source": source}

    # rows, stacked upwards
    cell = new_cell(layout, name)
    rows, offsets = [], []
    for index, order in enumerate(orders):
        suffix = "_row" if len(orders) == 1 else f"_row{index + 1}"
        row = _row(layout, name + suffix, device, w, l, order, nets, spare, well)
        offset = 0
        if rows:
            below = rows[-1].cell.bbox().top + offsets[-1]
            offset = below + ROW_GAP - row.cell.bbox().bottom
        cell.insert(kdb.CellInstArray(row.cell.cell_index(), kdb.Trans(0, offset)))
        rows.append(row)
        offsets.append(offset)

    _join(cell, rows, offsets, [gates[0], drains[0], source, drains[1], gates[1]], {spare: source})
    ports = [*gates, *drains, source]
    buses = {net: rows[0].buses[net] for net in ports}
    return DiffPair(cell, ["D" + order + "D" for order in orders], buses, rows, offsets)


def _row(layout, name, device, w, l, order, nets, spare, well):
    gate, drain, source = nets["gate"], nets["drain"], nets["source"]

    # dummy gates sit on the source, so each dummy is a shorted device that LVS drops
    ends = [source if order[index] == "A" else spare for index in (0, -1)]
    fingers, regions = [ends[0]], [source, source]
    for unit in order:
        fingers += [gate[unit], gate[unit]]
        regions += [drain[unit], source]
    fingers.append(ends[1])
    regions.append(source)

    # a dummy beside a B unit would sit next to B's bottom strap, so it straps on top onto a bus of its own,
    # which the met3 straps tie to the source
    side = {gate["A"]: "top", gate["B"]: "bottom"}
    if spare in ends:
        side[spare] = "top"
    bus_order = [drain["A"], drain["B"], gate["A"], spare, source, gate["B"]]
    return finger_row(layout, name, device, w, l, fingers, regions, up={drain["A"], drain["B"]}, gate_side=side,
                      order=bus_order, well=well)


def _join(cell, rows, offsets, slots, aliases):
    """Vertical met3 straps with via2 onto every bus of their net, one slot per net, centred on the rows."""
    via = tech.nm(tech.RULES["via2.1a"])
    cover = tech.rule_nm("m3.4")
    pitch = via + 2 * cover + max(tech.rule_nm("m3.2"), tech.rule_nm("via2.2"))

    found = {net: [] for net in slots}
    for row, offset in zip(rows, offsets):
        for net, (_, bus) in row.buses.items():
            net = aliases.get(net, net)
            if net in found:
                found[net].append(bus.moved(0, offset))
    found = {net: buses for net, buses in found.items() if len(buses) > 1}
    if not found:
        return
    middle = (rows[0].diff.x1 + rows[0].diff.x2) // 2
    first = middle - (len(slots) * pitch - pitch + via) // 2
    first -= first % tech.GRID_NM

    for slot, net in enumerate(slots):
        if net not in found:
            continue
        x = first + slot * pitch
        vias = []
        for bus in found[net]:
            y = (bus.y1 + bus.y2) // 2 - via // 2
            y -= y % tech.GRID_NM
            vias.append(rect(cell, "via2", Box(x, y, x + via, y + via)))
        low = min(box.y1 for box in vias) - cover
        high = max(box.y2 for box in vias) + cover
        rect(cell, "met3", Box(x - cover, low, x + via + cover, high))
