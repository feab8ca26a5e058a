from dataclasses import dataclass, field

from ladcc import tech
from ladcc.primitives.shapes import Box, cut_positions, cuts, new_cell, rect

DEVICE = "res_xhigh_po"
BUS_WIDTH = 300
BUS_PITCH = 600
BUS_CLEARANCE = 300


@dataclass
class Resistor:
    cell: object
    w: int
    l: int
    segments: int
    ends: tuple
    dummy: str
    bars: list
    buses: dict = field(default_factory=dict)

    @property
    def model(self):
        return f"sky130_fd_pr__{DEVICE}_{self.w // 1000}p{self.w % 1000 // 10:02d}"


def head_length():
    # poly beyond the POLYRES marker, which holds the slot and its end enclosure
    return tech.rule_nm("licon.8a") + tech.rule_nm("licon.1c")


def _on_grid(value, what):
    snapped = tech.snap(value)
    if abs(snapped - value * 1000) > 1e-6:
        raise ValueError(f"{what} of {value} um is off the {tech.GRID_NM} nm grid")
    return snapped


def check_resistor(w, l, segments):
    limits = tech.RESISTORS[DEVICE]
    if not any(abs(w - width) < 1e-9 for width in limits["widths"]):
        raise ValueError(f"{DEVICE} is extracted only at widths {limits['widths']} um, got {w}")
    if isinstance(segments, bool) or not isinstance(segments, int) or segments < 1:
        raise ValueError(f"a resistor needs a whole number of segments of at least 1, got {segments}")
    if l < limits["min_l"] - 1e-9:
        raise ValueError(f"{DEVICE} needs a body length of at least {limits['min_l']} um, got {l}")
    return _on_grid(w, "width"), _on_grid(l, "body length")


def resistor(layout, name, w, l, segments, ends=("A", "B"), dummy="VSS"):
    """Serpentine of equal bars in series between `ends`, with a shorted dummy bar on `dummy` at each side.

    `l` is the drawn POLYRES length of one bar, which is the l that Magic extracts.
    """
    width, length = check_resistor(w, l, segments)
    if len(ends) != 2 or len({*ends, dummy}) != 3:
        raise ValueError(f"the two ends and the dummy net must be three different nets, got {ends} and {dummy}")

    cell = new_cell(layout, name)
    head = head_length()
    height = 2 * head + length
    space = tech.rule_nm("poly.9")
    bars = [Box(index * (width + space), 0, index * (width + space) + width, height) for index in range(segments + 2)]
    block = Resistor(cell, width, length, segments, tuple(ends), dummy, bars)

    # bars with their heads
    slot, slot_space = tech.rule_nm("licon.1b"), tech.rule_nm("licon.2c")
    end = tech.rule_nm("licon.8a")
    reach = head + tech.rule_nm("li.5")
    for bar in bars:
        rect(cell, "poly", bar)
        rect(cell, "poly_res", Box(bar.x1, head, bar.x2, head + length))
        rect(cell, "npc", bar.grow(tech.rule_nm("rpm.5")))
        for x in cut_positions(bar.x1 + end, bar.x2 - end, slot, slot_space):
            rect(cell, "licon", Box(x, end, x + slot, head))
            rect(cell, "licon", Box(x, height - head, x + slot, height - end))
        for head_li in _heads(bar, reach):
            rect(cell, "li", head_li)

    # implants over the whole array
    array = bars[0].union(bars[-1])
    rect(cell, "psdm", array.grow(tech.rule_nm("rpm.4")))
    rect(cell, "urpm", array.grow(tech.rule_nm("rpm.3")))

    # series joins at alternate ends, the first one on top
    for index in range(1, segments):
        left, right = bars[index], bars[index + 1]
        y1, y2 = (height - reach, height) if index % 2 else (0, reach)
        rect(cell, "li", Box(left.x1, y1, right.x2, y2))

    # buses, the ends nearest
    last_on_top = segments % 2 == 1
    sides = {"top": [ends[1]] if last_on_top else [], "bottom": [ends[0]] + ([] if last_on_top else [ends[1]]) + [dummy]}
    span = (array.x1 - BUS_CLEARANCE, array.x2 + BUS_CLEARANCE)
    for index, net in enumerate(sides["top"]):
        y1 = height + BUS_CLEARANCE + index * BUS_PITCH
        block.buses[net] = ("top", rect(cell, "met2", Box(span[0], y1, span[1], y1 + BUS_WIDTH)))
    for index, net in enumerate(sides["bottom"]):
        y2 = -BUS_CLEARANCE - index * BUS_PITCH
        block.buses[net] = ("bottom", rect(cell, "met2", Box(span[0], y2 - BUS_WIDTH, span[1], y2)))

    # ends and dummies down to their buses
    _drop(cell, _pad(cell, _heads(bars[1], reach)[0]), block.buses[ends[0]])
    _drop(cell, _pad(cell, _heads(bars[segments], reach)[1 if last_on_top else 0]), block.buses[ends[1]])
    for bar in (bars[0], bars[-1]):
        lower, upper = (_pad(cell, box) for box in _heads(bar, reach))
        _drop(cell, lower.union(upper), block.buses[dummy])
    return block


def _heads(bar, reach):
    return Box(bar.x1, bar.y1, bar.x2, bar.y1 + reach), Box(bar.x1, bar.y2 - reach, bar.x2, bar.y2)


def _pad(cell, head):
    area = head.grow(-tech.rule_nm("m1.5"))
    placed = cuts(cell, "mcon", area, tech.rule_nm("ct.1"), tech.rule_nm("ct.2"))
    if not placed:
        raise ValueError(f"no mcon fits a resistor head of {head.width} nm")
    group = Box(placed[0].x1, placed[0].y1, placed[-1].x2, placed[-1].y2)
    return rect(cell, "met1", group.grow(tech.rule_nm("m1.5")))


def _drop(cell, pad, bus):
    side, bus_box = bus
    size = tech.rule_nm("via.1a")
    x = (pad.x1 + pad.x2) // 2 - size // 2
    x -= x % tech.GRID_NM
    y = (bus_box.y1 + bus_box.y2) // 2 - size // 2
    y -= y % tech.GRID_NM
    via = rect(cell, "via", Box(x, y, x + size, y + size))
    end = tech.rule_nm("via.5a")
    if side == "top":
        stripe = Box(pad.x1, pad.y1, pad.x2, via.y2 + end)
    else:
        stripe = Box(pad.x1, via.y1 - end, pad.x2, pad.y2)
    return rect(cell, "met1", stripe)
