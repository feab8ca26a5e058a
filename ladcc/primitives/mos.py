import math
from dataclasses import dataclass, field
from typing import NamedTuple

from ladcc import tech
from ladcc.primitives.shapes import Box, cuts, new_cell, rect

LICON = tech.rule_nm("licon.1")
MCON = tech.rule_nm("ct.1")
SOURCE_DRAIN = 290
CONTACT_MARGIN = 60
METAL_STRIPE = 260
STRAP_GAP = 340
STRAP_HEIGHT = 330
STRAP_CONTACT = 80
BUS_WIDTH = 300
BUS_PITCH = 600
BUS_CLEARANCE = 300
VIA = tech.rule_nm("via.1a")
STRAP_REACH = 700


@dataclass
class Row:
    cell: object
    device: str
    w: int
    l: int
    gates: list
    regions: list
    diff: Box
    buses: dict = field(default_factory=dict)
    stripes: dict = field(default_factory=dict)
    vias: list = field(default_factory=list)

    @property
    def pitch(self):
        return SOURCE_DRAIN + self.l

    def gate_box(self, index):
        x = index * self.pitch + SOURCE_DRAIN
        return Box(x, self.diff.y1, x + self.l, self.diff.y2)

    def region_box(self, index):
        x = index * self.pitch
        return Box(x, self.diff.y1, x + SOURCE_DRAIN, self.diff.y2)


def check_device(device, w, l):
    if device not in tech.DEVICES:
        raise ValueError(f"unknown device {device!r}, expected one of {sorted(tech.DEVICES)}")
    limits = tech.DEVICES[device]
    if l < limits["min_l"] - 1e-9:
        raise ValueError(f"{device} needs L of at least {limits['min_l']} um, got {l}")
    if l > limits.get("max_l", l) + 1e-9:
        raise ValueError(f"{device} has model bins up to L = {limits['max_l']} um, got {l}")
    if w < limits["min_w"] - 1e-9:
        raise ValueError(f"{device} needs W of at least {limits['min_w']} um per finger, got {w}")


def finger_row(layout, name, device, w, l, gates, regions, up=(), gate_side=None, order=None, well=True):
    """Fingers on one diffusion. Region nets in `up` go to buses above, the rest below.

    A p-channel row carries its own n-well unless `well` is false, for a caller that draws the well around it.
    """
    check_device(device, w, l)
    if len(gates) < 1:
        raise ValueError("a row needs at least one finger")
    if len(regions) != len(gates) + 1:
        raise ValueError(f"{len(gates)} fingers need {len(gates) + 1} source and drain nets, got {len(regions)}")
    gate_side = dict(gate_side or {})
    for net in set(gates):
        gate_side.setdefault(net, "top" if net in up or net not in regions else "bottom")
        if net in regions and gate_side[net] != ("top" if net in up else "bottom"):
            raise ValueError(f"gate net {net} shares a bus with its region and must route to the same side")
    runs = _strap_runs(gates, gate_side)

    cell = new_cell(layout, name)
    channel = tech.DEVICES[device]["channel"]
    width, length = tech.snap(w), tech.snap(l)
    pitch = SOURCE_DRAIN + length
    diff = Box(0, 0, len(gates) * pitch + SOURCE_DRAIN, width)
    row = Row(cell, device, width, length, list(gates), list(regions), diff)

    # diffusion, implant and markers
    rect(cell, "diff", diff)
    rect(cell, "nsdm" if channel == "n" else "psdm", diff.grow(tech.rule_nm("nsd.5a")))
    for marker, enclosure in tech.DEVICES[device]["markers"].items():
        box = rect(cell, marker, diff.grow(tech.snap(enclosure)))
        rule = tech.MARKER_WIDTH.get(marker)
        if rule and min(box.width, box.height) < tech.rule_nm(rule):
            raise ValueError(f"{marker} over {name} is narrower than {rule}")
    if channel == "p" and well:
        rise = max(tech.rule_nm("difftap.8"), tech.snap_up(-(-(tech.rule_nm("nwell.1") - width) // 2)))
        rect(cell, "nwell", diff.grow(tech.rule_nm("difftap.8"), rise))

    # buses, nearest first
    sides = {"top": [], "bottom": []}
    for net in order or []:
        if net in regions or net in gate_side:
            side = "top" if net in up or gate_side.get(net) == "top" else "bottom"
            sides[side].append(net)
    for net in list(dict.fromkeys(regions)) + list(gate_side):
        side = "top" if net in up or gate_side.get(net) == "top" else "bottom"
        if net not in sides[side]:
            sides[side].append(net)
    has_strap = {side: any(value == side for value in gate_side.values()) for side in sides}
    top_base = width + (STRAP_GAP + STRAP_HEIGHT if has_strap["top"] else 0) + BUS_CLEARANCE
    bottom_base = -((STRAP_GAP + STRAP_HEIGHT if has_strap["bottom"] else 0) + BUS_CLEARANCE)
    bus_span = (diff.x1 - BUS_CLEARANCE, diff.x2 + BUS_CLEARANCE)
    for index, net in enumerate(sides["top"]):
        y1 = top_base + index * BUS_PITCH
        row.buses[net] = ("top", Box(bus_span[0], y1, bus_span[1], y1 + BUS_WIDTH))
    for index, net in enumerate(sides["bottom"]):
        y2 = bottom_base - index * BUS_PITCH
        row.buses[net] = ("bottom", Box(bus_span[0], y2 - BUS_WIDTH, bus_span[1], y2))

    # source and drain contacts
    for index, net in enumerate(regions):
        region = row.region_box(index)
        column = Box(region.x1 + CONTACT_MARGIN, CONTACT_MARGIN, region.x2 - CONTACT_MARGIN, width - CONTACT_MARGIN)
        licons = cuts(cell, "licon", column, LICON, tech.rule_nm("licon.2"))
        if not licons:
            raise ValueError(f"no contact fits a finger of W = {w} um")
        enclosure = tech.rule_nm("li.5")
        strip = Box(column.x1, licons[0].y1 - enclosure, column.x2, licons[-1].y2 + enclosure)
        rect(cell, "li", strip)
        mcons = cuts(cell, "mcon", strip, MCON, tech.rule_nm("ct.2"))
        stripe = Box(region.x1 + (SOURCE_DRAIN - METAL_STRIPE) // 2, mcons[0].y1 - tech.rule_nm("m1.5"),
                     region.x2 - (SOURCE_DRAIN - METAL_STRIPE) // 2, mcons[-1].y2 + tech.rule_nm("m1.5"))
        row.stripes[index] = _drop_to_bus(cell, row, stripe, row.buses[net])

    # gates and straps
    endcap = tech.rule_nm("poly.8")
    for index, net in enumerate(gates):
        gate = row.gate_box(index)
        y1, y2 = -endcap, width + endcap
        if gate_side[net] == "top":
            y2 = width + STRAP_GAP
        else:
            y1 = -STRAP_GAP
        rect(cell, "poly", Box(gate.x1, y1, gate.x2, y2))
    for side, side_runs in runs.items():
        for position, (net, members) in enumerate(side_runs):
            reach = (position == 0, position == len(side_runs) - 1)
            _strap(cell, row, members, side, row.buses[net], reach)
        if side_runs:
            _strap_implant(cell, row, side, side_runs)

    # buses reach every via dropped on them
    for net, (side, bus) in row.buses.items():
        vias = [via for via in row.vias if bus.y1 < via.y1 < bus.y2]
        left = min([bus.x1] + [via.x1 - BUS_CLEARANCE for via in vias])
        right = max([bus.x2] + [via.x2 + BUS_CLEARANCE for via in vias])
        row.buses[net] = (side, rect(cell, "met2", Box(left, bus.y1, right, bus.y2)))
    return row


def _drop_to_bus(cell, row, stripe, bus):
    side, bus_box = bus
    x = (stripe.x1 + stripe.x2) // 2 - VIA // 2
    y = (bus_box.y1 + bus_box.y2) // 2 - VIA // 2
    via = Box(x, y, x + VIA, y + VIA)
    row.vias.append(rect(cell, "via", via))
    end = tech.rule_nm("via.5a")
    if side == "top":
        stripe = Box(stripe.x1, stripe.y1, stripe.x2, max(stripe.y2, via.y2 + end))
    else:
        stripe = Box(stripe.x1, min(stripe.y1, via.y1 - end), stripe.x2, stripe.y2)
    return rect(cell, "met1", stripe)


def _strap(cell, row, members, side, bus, reach=(True, True)):
    width = row.w
    if side == "top":
        poly = (width + STRAP_GAP, width + STRAP_GAP + STRAP_HEIGHT)
    else:
        poly = (-STRAP_GAP - STRAP_HEIGHT, -STRAP_GAP)
    contact_y = _contact_y(row, side)

    licons = []
    for index in members:
        x = _contact_x(row, index)
        licons.append(rect(cell, "licon", Box(x, contact_y, x + LICON, contact_y + LICON)))
    first, last = row.gate_box(members[0]), row.gate_box(members[-1])
    enclosure = tech.rule_nm("licon.8")
    span = (min(first.x1, licons[0].x1 - enclosure), max(last.x2, licons[-1].x2 + enclosure))
    edge = tech.rule_nm("li.5")
    li = Box(licons[0].x1 - edge, contact_y, licons[-1].x2 + edge, contact_y + LICON)
    crossing = [stripe for stripe in row.stripes.values() if (stripe.y2 > li.y2 if side == "top" else stripe.y1 < li.y1)]
    free = _free(li, crossing)

    # a run too dense for a pad carries its strap out past the row's free ends
    if not free and any(reach):
        left = row.diff.x1 - STRAP_REACH if reach[0] else span[0]
        right = row.diff.x2 + STRAP_REACH if reach[1] else span[1]
        span = (min(span[0], left), max(span[1], right))
        li = Box(min(li.x1, left), li.y1, max(li.x2, right), li.y2)
        free = _free(li, crossing)
    if not free:
        raise ValueError(f"no room for a gate contact on the {side} strap of {row.cell.name} (gates {members[0]} to {members[-1]})")
    rect(cell, "poly", Box(span[0], poly[0], span[1], poly[1]))
    rect(cell, "li", li)

    for start, stop in free:
        center = (start + stop) // 2
        center -= center % tech.GRID_NM
        left = center - MCON // 2
        left -= left % tech.GRID_NM
        mcon = rect(cell, "mcon", Box(left, contact_y, left + MCON, contact_y + MCON))
        left = center - METAL_STRIPE // 2
        left -= left % tech.GRID_NM
        pad = Box(left, mcon.y1 - tech.rule_nm("m1.5"), left + METAL_STRIPE, mcon.y2 + tech.rule_nm("m1.5"))
        _drop_to_bus(cell, row, pad, bus)


def _strap_runs(gates, gate_side):
    """Runs of same-net gates on each side. A net split by another net on its side gets one strap per run."""
    runs = {"top": [], "bottom": []}
    for index, net in enumerate(gates):
        side_runs = runs[gate_side[net]]
        if side_runs and side_runs[-1][0] == net:
            side_runs[-1][1].append(index)
        else:
            side_runs.append((net, [index]))
    for side, side_runs in runs.items():
        for (first, left), (second, right) in zip(side_runs, side_runs[1:]):
            if right[0] - left[-1] < 2:
                raise ValueError(f"gate nets {first} and {second} sit side by side on the {side} strap")
    return runs


def _contact_y(row, side):
    if side == "top":
        return row.w + STRAP_GAP + STRAP_CONTACT
    return -STRAP_GAP - STRAP_CONTACT - LICON


def _contact_x(row, index):
    gate = row.gate_box(index)
    x = (gate.x1 + gate.x2) // 2 - LICON // 2
    return x - x % tech.GRID_NM


def _strap_implant(cell, row, side, side_runs):
    # one npc box per side, so the straps of neighbouring runs never leave an npc gap
    contact_y = _contact_y(row, side)
    box = Box(_contact_x(row, side_runs[0][1][0]), contact_y, _contact_x(row, side_runs[-1][1][-1]) + LICON, contact_y + LICON)
    rect(cell, "npc", box.grow(tech.rule_nm("licon.15")))


def _free(li, crossing):
    # stretches of the strap that a metal pad can take
    spacing = tech.rule_nm("m1.2")
    free = [(li.x1, li.x2)]
    for stripe in crossing:
        cut = (stripe.x1 - spacing, stripe.x2 + spacing)
        free = [piece for start, stop in free for piece in ((start, min(stop, cut[0])), (max(start, cut[1]), stop)) if piece[1] > piece[0]]
    return [(start, stop) for start, stop in free if stop - start >= METAL_STRIPE]


def transistor(layout, name, device, w, l, fingers, drain="D", gate="G", source="S", well=True):
    """Multi-finger device with sources at both ends, drains up and sources down."""
    regions = _transistor_regions(fingers, drain, source)
    return finger_row(layout, name, device, w, l, [gate] * fingers, regions, up={drain}, order=[drain, gate, source],
                      well=well)


def _transistor_regions(fingers, drain="D", source="S"):
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise ValueError(f"a transistor needs a whole number of fingers of at least 1, got {fingers}")
    return [source if index % 2 == 0 else drain for index in range(fingers + 1)]


class Junctions(NamedTuple):
    drain_area: float
    source_area: float
    drain_perimeter: float
    source_perimeter: float


def junctions(w, l, fingers):
    """Drain and source areas (um2) and perimeters (um) of the diffusion that transistor() draws.

    Every perimeter is the region's whole outline, gate edges included. The kit's BSIM4 cards set
    permod = 1, under which the model takes the gate edges back out of PS and PD, and Magic's
    ext2spice writes the whole outline too.
    """
    for label, value in (("W", w), ("L", l)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ValueError(f"{label} must be a positive size in um, got {value!r}")
    width = tech.snap(w)
    if width <= 0:
        raise ValueError(f"W = {w} um snaps to nothing on the {tech.GRID_NM} nm grid")

    regions = _transistor_regions(fingers)
    area = SOURCE_DRAIN * width * 1e-6
    perimeter = 2 * (SOURCE_DRAIN + width) * 1e-3
    drains, sources = regions.count("D"), regions.count("S")
    return Junctions(drains * area, sources * area, drains * perimeter, sources * perimeter)
