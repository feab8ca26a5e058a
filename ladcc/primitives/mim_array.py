from dataclasses import dataclass, field
from math import isqrt
from numbers import Integral

from ladcc import tech
from ladcc.primitives.shapes import Box, cuts, new_cell, rect

DEVICE = "cap_mim_m3_1"
BUS_WIDTH = 300
BUS_PITCH = 600
BUS_CLEARANCE = 300
VIA_GAP = 200

# met4 keeps this far inside each capm, because met4 near the plate's edge adds top-to-bottom capacitance
PAD_INSET = 335


@dataclass
class MimArray:
    cell: object
    w: int
    l: int
    weights: tuple
    nets: tuple
    top: str
    dummy: str
    rows: int
    columns: int
    pitch: tuple
    grid: dict
    plates: dict = field(default_factory=dict)
    buses: dict = field(default_factory=dict)

    @property
    def model(self):
        return tech.MIMCAPS[DEVICE]["model"]

    def units(self, net):
        return sorted(place for place, owner in self.grid.items() if owner == net)

    def capm(self, place):
        row, column = place
        x, y = column * self.pitch[0], row * self.pitch[1]
        return Box(x, y, x + self.w, y + self.l)

    @property
    def center(self):
        first, last = self.capm((0, 0)), self.capm((self.rows + 1, self.columns + 1))
        return (first.x1 + last.x2) / 2, (first.y1 + last.y2) / 2


def _on_grid(value, what):
    snapped = tech.snap(value)
    if abs(snapped - value * 1000) > 1e-6:
        raise ValueError(f"{what} of {value} um is off the {tech.GRID_NM} nm grid")
    return snapped


def check_weights(weights):
    weights = tuple(weights)
    if not weights:
        raise ValueError("a MIM array needs at least one group")
    for weight in weights:
        if isinstance(weight, bool) or not isinstance(weight, Integral) or weight < 1:
            raise ValueError(f"group weights must be whole numbers of at least 1, got {weight!r}")
    return tuple(int(weight) for weight in weights)


def check_unit(w, l):
    least = tech.MIMCAPS[DEVICE]["min_w"]
    for value, what in ((w, "width"), (l, "length")):
        if value < least - 1e-9:
            raise ValueError(f"a {DEVICE} unit needs a {what} of at least {least} um (capm.1), got {value}")
    return _on_grid(w, "unit width"), _on_grid(l, "unit length")


def core_shape(units):
    """Rows and columns of the most nearly square grid that holds exactly `units`, with no fewer columns than rows."""
    rows = max(divisor for divisor in range(1, isqrt(units) + 1) if units % divisor == 0)
    return rows, units // rows


def placement(weights):
    """Group index of every core place (row, column).

    Each group takes point-symmetric pairs of places, so its centroid is exact. A group with an odd count puts
    its last unit on a place as near the centre as its weight allows.
    """
    weights = check_weights(weights)
    rows, columns = core_shape(sum(weights))
    middle = ((rows - 1) / 2, (columns - 1) / 2)

    def offset(place):
        return abs(place[0] - middle[0]), abs(place[1] - middle[1])

    def mirror(place):
        return rows - 1 - place[0], columns - 1 - place[1]

    # symmetric pairs, nearest the centre first and outer columns first on a tie, to keep few groups per column
    pairs, centre = [], None
    for place in sorted((row, column) for row in range(rows) for column in range(columns)):
        partner = mirror(place)
        if partner == place:
            centre = place
        elif place < partner:
            pairs.append((place, partner))
    pairs.sort(key=lambda pair: (offset(pair[0])[0] ** 2 + offset(pair[0])[1] ** 2, -offset(pair[0])[1], pair[0]))

    # odd units, the lightest group nearest the centre
    grid = {}
    odd = sorted((weight, index) for index, weight in enumerate(weights) if weight % 2)
    if centre is not None:
        grid[centre] = odd.pop(0)[1]
    singles = sorted(pairs, key=lambda pair: (max(offset(pair[0])), sum(offset(pair[0])), pair[0]))
    for number in range(0, len(odd), 2):
        pair = singles[number // 2]
        pairs.remove(pair)
        grid[pair[0]], grid[pair[1]] = odd[number][1], odd[number + 1][1]

    # even parts, the lightest group nearest the centre
    for weight, index in sorted((weight, index) for index, weight in enumerate(weights)):
        for _ in range(weight // 2):
            pair = pairs.pop(0)
            grid[pair[0]] = grid[pair[1]] = index

    # a lone unit must lie within half a pitch of the centre on each axis
    off = []
    for index, weight in enumerate(weights):
        places = [place for place, owner in grid.items() if owner == index]
        drift = [abs(sum(place[axis] for place in places) / weight - middle[axis]) for axis in (0, 1)]
        if max(drift) > 0.5 + 1e-9:
            off.append(index)
    if off:
        names = ", ".join(f"{index} (weight {weights[index]})" for index in off)
        count = sum(weight % 2 for weight in weights)
        raise ValueError(f"groups {names} cannot be common-centroid in the {rows} x {columns} core, because {count} "
                         f"groups have an odd count and too few places lie within half a pitch of the centre")
    return rows, columns, grid


def line_pitch():
    # a via2 pad next to a plain line of the neighbouring net
    pad = tech.rule_nm("via2.1a") // 2 + tech.rule_nm("via2.4")
    return pad + tech.rule_nm("m2.2") + tech.rule_nm("m2.1") // 2


def lines_per_column(w):
    reach = w + 2 * tech.rule_nm("capm.3") - 2 * (tech.rule_nm("m3.4") + tech.rule_nm("via2.1a") // 2)
    return reach // line_pitch() + 1


def mim_array(layout, name, w, l, weights, nets=None, top="TOP", dummy="VSS"):
    """Common-centroid array of equal cap_mim_m3_1 units inside a ring of dummy units.

    Group i has weights[i] units with their bottom plates on nets[i] and their top plates on `top`. Every
    dummy has both plates on `dummy`.
    """
    weights = check_weights(weights)
    width, length = check_unit(w, l)
    nets = tuple(nets or (f"B{index}" for index in range(len(weights))))
    if len(nets) != len(weights):
        raise ValueError(f"{len(weights)} groups need {len(weights)} bottom-plate nets, got {nets}")
    if len({*nets, top, dummy}) != len(nets) + 2:
        raise ValueError(f"bottom-plate nets, top plate and dummy net must all differ, got {nets}, {top}, {dummy}")
    rows, columns, core = placement(weights)

    # pitch from the plate spacing across and from the via ledge below each plate
    surround = tech.rule_nm("capm.3")
    ledge = max(tech.rule_nm("capm.8"), tech.rule_nm("capm.5")) + tech.rule_nm("via2.1a") + tech.rule_nm("via3.5")
    across = max(2 * surround + tech.rule_nm("capm.2b"), surround + tech.rule_nm("capm.11"))
    pitch = (width + across, length + ledge + tech.rule_nm("capm.11"))

    grid = {}
    for row in range(rows + 2):
        for column in range(columns + 2):
            owner = core.get((row - 1, column - 1))
            grid[row, column] = dummy if owner is None else nets[owner]
    cell = new_cell(layout, name)
    block = MimArray(cell, width, length, weights, nets, top, dummy, rows, columns, pitch, grid)

    # bottom-plate lines under each column, one per group in it
    most = lines_per_column(width)
    lines = {}
    for column in range(1, columns + 1):
        present = [net for net in nets if any(grid[row, column] == net for row in range(rows + 2))]
        if len(present) > most:
            raise ValueError(f"column {column} holds groups {present}, but a unit {w} um wide has room for "
                             f"only {most} bottom-plate lines")
        centre = block.capm((0, column)).center[0]
        for index, net in enumerate(present):
            x = centre + (2 * index - len(present) + 1) * line_pitch() // 2
            lines[column, net] = x - x % tech.GRID_NM
    corner = block.capm((0, 0)).center[0]
    lines[0, dummy] = corner - corner % tech.GRID_NM

    # units
    pads, drops = {}, {}
    inset = PAD_INSET + tech.rule_nm("m4.3")
    for place, owner in grid.items():
        capm = rect(cell, "capm", block.capm(place))
        block.plates[place] = rect(cell, "met3", Box(capm.x1 - surround, capm.y1 - ledge, capm.x2 + surround,
                                                     capm.y2 + surround))
        area = capm.grow(-max(inset, tech.rule_nm("capm.4")))
        placed = cuts(cell, "via3", area, tech.rule_nm("via3.1"), tech.rule_nm("via3.2"))
        pads[place] = pad = Box(placed[0].x1, placed[0].y1, placed[-1].x2, placed[-1].y2).grow(tech.rule_nm("m4.3"))
        below = capm.y1 - tech.rule_nm("capm.8")
        if owner == dummy:
            # the dummy's top plate drops onto its own bottom plate beside the capm
            size = tech.rule_nm("via3.1")
            tie = rect(cell, "via3", _square(capm.center[0], below - size // 2, size))
            rect(cell, "met4", Box(pad.x1, tie.y1 - tech.rule_nm("m4.3"), pad.x2, pad.y2))
        if owner != dummy or place == (0, 0):
            size = tech.rule_nm("via2.1a")
            via = rect(cell, "via2", _square(lines[place[1], owner], below - size // 2, size))
            landing = rect(cell, "met2", via.grow(tech.rule_nm("via2.4"), tech.rule_nm("via2.5")))
            drops[place[1], owner] = max(drops.get((place[1], owner), landing.y2), landing.y2)

    # dummy bottom plates joined into one met3 ring, which leaves through the corner's via2
    for row in (0, rows + 1):
        for column in range(columns + 1):
            near, far = block.plates[row, column], block.plates[row, column + 1]
            rect(cell, "met3", Box(near.x2, near.y1, far.x1, near.y2))
    for column in (0, columns + 1):
        for row in range(rows + 1):
            near, far = block.plates[row, column], block.plates[row + 1, column]
            rect(cell, "met3", Box(near.x1, near.y2, near.x2, far.y1))

    # top plates. Lines run in every other gap, so each unit has exactly one line beside it and one strip
    # across its plate's edge, which gives every unit the same top-to-bottom parasitic. The lines leave
    # through the top dummy row to a bar above the array.
    half = tech.rule_nm("via3.1") // 2 + tech.rule_nm("m4.3")
    gaps = {}
    for column in range(0, columns + 1, 2):
        x = (block.capm((0, column)).x2 + block.capm((0, column + 1)).x1) // 2
        gaps[column] = x - x % tech.GRID_NM
    for row in range(1, rows + 1):
        for column in range(1, columns + 1):
            pad, x = pads[row, column], gaps.get(column - 1, gaps.get(column))
            y = pad.center[1] - pad.center[1] % tech.GRID_NM
            rect(cell, "met4", Box(min(pad.x1, x - half), y - half, max(pad.x2, x + half), y + half))
    above = block.capm((rows + 1, 0)).y2 + tech.rule_nm("capm.11")
    trunk = min(gaps, key=lambda column: (abs(2 * column - columns), column))
    stub, via = _landing(cell, gaps[trunk], above, 1)
    rect(cell, "met4", Box(min(gaps.values()) - half, via.y1, max(gaps.values()) + half, via.y2))
    for x in gaps.values():
        rect(cell, "met4", Box(x - half, block.plates[1, 1].y1, x + half, via.y2))

    # top-plate bus above, bottom-plate and dummy buses below, and every line down to its own
    y1 = stub.y2 + BUS_CLEARANCE
    bus = rect(cell, "met1", Box(gaps[trunk] - 2 * BUS_PITCH, y1, gaps[trunk] + 2 * BUS_PITCH, y1 + BUS_WIDTH))
    block.buses[top] = ("top", bus)
    _drop(cell, Box(stub.x1, stub.y2, stub.x2, bus.y1), bus)

    plates = list(block.plates.values())
    span = (min(plate.x1 for plate in plates), max(plate.x2 for plate in plates))
    start = min(plate.y1 for plate in plates) - BUS_CLEARANCE
    for index, net in enumerate(nets + (dummy,)):
        y2 = start - index * BUS_PITCH
        block.buses[net] = ("bottom", rect(cell, "met1", Box(span[0], y2 - BUS_WIDTH, span[1], y2)))
    half_line = tech.rule_nm("m2.1") // 2
    for (column, net), x in lines.items():
        bus = block.buses[net][1]
        _drop(cell, Box(x - half_line, bus.y2, x + half_line, drops[column, net]), bus)
    return block


def _square(x, y, size):
    x1, y1 = x - size // 2, y - size // 2
    x1 -= x1 % tech.GRID_NM
    y1 -= y1 % tech.GRID_NM
    return Box(x1, y1, x1 + size, y1 + size)


def _landing(cell, x, edge, direction):
    """met3 from a via3 next to the array to a via2 further out, at least capm.11 from every capm."""
    size = tech.rule_nm("via3.1")
    enclosure = tech.rule_nm("via3.5")
    near = edge + direction * (enclosure + size // 2)
    far = near + direction * (size + VIA_GAP)
    inner = rect(cell, "via3", _square(x, near, size))
    outer = rect(cell, "via2", _square(x, far, size))
    rect(cell, "met3", inner.union(outer).grow(enclosure))
    stub = rect(cell, "met2", outer.grow(tech.rule_nm("via2.4"), tech.rule_nm("via2.5")))
    return stub, inner.grow(tech.rule_nm("m4.3"))


def _drop(cell, line, bus):
    """met2 line to a via onto its met1 bus."""
    size = tech.nm(tech.RULES["via.1a"])
    x = (line.x1 + line.x2) // 2 - size // 2
    x -= x % tech.GRID_NM
    y = (bus.y1 + bus.y2) // 2 - size // 2
    y -= y % tech.GRID_NM
    via = rect(cell, "via", Box(x, y, x + size, y + size))
    pad = via.grow(tech.rule_nm("via.4a"), tech.rule_nm("via.5a"))
    rect(cell, "met2", pad)
    rect(cell, "met2", Box(line.x1, min(line.y1, pad.y1), line.x2, max(line.y2, pad.y2)))
