from dataclasses import dataclass

from ladcc import tech
from ladcc.primitives.shapes import Box, cut_positions, rect

LICON = tech.rule_nm("licon.1")
MCON = tech.rule_nm("ct.1")
TAP_WIDTH = LICON + 2 * tech.rule_nm("licon.7")
LI_WIDTH = LICON + 2 * tech.rule_nm("li.5")
METAL_WIDTH = TAP_WIDTH

KINDS = ("ptap", "nwell")


@dataclass
class Ring:
    kind: str
    net: str
    inner: Box
    outer: Box
    metal: list
    well: Box = None


def _frame(cell, name, outer, width):
    inner = outer.grow(-width)
    sides = [Box(outer.x1, outer.y1, outer.x2, inner.y1), Box(outer.x1, inner.y2, outer.x2, outer.y2),
             Box(outer.x1, inner.y1, inner.x1, inner.y2), Box(inner.x2, inner.y1, outer.x2, inner.y2)]
    return [rect(cell, name, side) for side in sides]


def _cuts_along(cell, name, outer, width, size, space):
    # side columns stop one space short of the corner rows
    inset = (width - size) // 2
    inset -= inset % tech.GRID_NM
    left, right = outer.x1 + inset, outer.x2 - inset - size
    bottom, top = outer.y1 + inset, outer.y2 - inset - size
    for x in cut_positions(left, right + size, size, space):
        for y in (bottom, top):
            rect(cell, name, Box(x, y, x + size, y + size))
    for y in cut_positions(bottom + size + space, top - space, size, space):
        for x in (left, right):
            rect(cell, name, Box(x, y, x + size, y + size))


def guard_ring(cell, kind, inner, net):
    """Closed tap ring around `inner` (nm). An n-well ring fills its inside with n-well, so `net` is the well net."""
    if kind not in KINDS:
        raise ValueError(f"unknown ring kind {kind!r}, expected one of {KINDS}")
    for value in (inner.x1, inner.y1, inner.x2, inner.y2):
        if value % tech.GRID_NM:
            raise ValueError(f"ring hole {inner} is off the {tech.GRID_NM} nm grid")
    if inner.width <= 0 or inner.height <= 0:
        raise ValueError("a ring needs a hole of positive size")

    outer = inner.grow(TAP_WIDTH)
    _frame(cell, "tap", outer, TAP_WIDTH)
    implant = "psdm" if kind == "ptap" else "nsdm"
    enclosure = tech.rule_nm("psd.5a")
    _frame(cell, implant, outer.grow(enclosure), TAP_WIDTH + 2 * enclosure)
    _cuts_along(cell, "licon", outer, TAP_WIDTH, LICON, tech.rule_nm("licon.2"))

    li_outer = outer.grow(-(TAP_WIDTH - LI_WIDTH) // 2)
    _frame(cell, "li", li_outer, LI_WIDTH)
    _cuts_along(cell, "mcon", outer, TAP_WIDTH, MCON, tech.rule_nm("ct.2"))
    metal = _frame(cell, "met1", outer, METAL_WIDTH)

    well = None
    if kind == "nwell":
        well = rect(cell, "nwell", outer.grow(tech.rule_nm("difftap.10")))
    return Ring(kind, net, inner, outer, metal, well)
