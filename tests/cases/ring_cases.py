import klayout.db as kdb

from ladcc import tech
from ladcc.cells import FRONT_LAYERS, RING_CLEARANCE
from ladcc.primitives import shapes
from ladcc.primitives.guard_ring import guard_ring
from ladcc.primitives.mos import transistor
from ladcc.primitives.resistor import resistor
from ladcc.primitives.shapes import Box, rect

SLOT = 300


def nfet(layout, name, fingers=2):
    return transistor(layout, name, "nfet_01v8_lvt", 1.0, 0.5, fingers)


def pfet(layout, name, fingers=2):
    return transistor(layout, name, "pfet_01v8_lvt", 1.0, 0.5, fingers)


def place(top, block, x=0, y=0):
    top.insert(kdb.CellInstArray(block.cell.cell_index(), kdb.Trans(x, y)))
    return shapes.bbox(block.cell, FRONT_LAYERS).moved(x, y)


def cut(cell, name, box):
    index = shapes.layer(cell.layout(), name)
    kept = kdb.Region(cell.shapes(index)) - kdb.Region(box.to_kdb())
    cell.shapes(index).clear()
    cell.shapes(index).insert(kept)


def across_top(ring, width, reach=0):
    # a slot through the top side of the ring, clear of the corners
    x = (ring.outer.x1 + ring.outer.x2) // 2
    x -= x % tech.GRID_NM
    return Box(x, ring.inner.y2 - reach, x + width, ring.outer.y2 + reach)


def ringed(layout, name, kind="ptap", device=nfet):
    top = shapes.new_cell(layout, name)
    box = place(top, device(layout, f"{name}_row"))
    return top, guard_ring(top, kind, box.grow(RING_CLEARANCE), "VSS")


# rings that must pass

def ptap_ring(layout):
    return ringed(layout, "ptap_ring")[0]


def nwell_ring(layout):
    return ringed(layout, "nwell_ring", "nwell", pfet)[0]


def two_devices(layout):
    top = shapes.new_cell(layout, "two_devices")
    left = place(top, nfet(layout, "two_devices_left"))
    right = place(top, nfet(layout, "two_devices_right"), left.x2 + 1000)
    guard_ring(top, "ptap", left.union(right).grow(RING_CLEARANCE), "VSS")
    return top


def nested(layout):
    top, inner = ringed(layout, "nested")
    box = place(top, nfet(layout, "nested_outer_row"), inner.outer.x2 + 1000)
    guard_ring(top, "ptap", inner.outer.union(box).grow(RING_CLEARANCE), "VSS")
    return top


def nested_wells(layout):
    top, inner = ringed(layout, "nested_wells", "nwell", pfet)
    box = place(top, nfet(layout, "nested_wells_nmos"), inner.well.x2 + 1000)
    guard_ring(top, "ptap", inner.well.union(box).grow(RING_CLEARANCE), "VSS")
    return top


def edge_exact(layout):
    top = shapes.new_cell(layout, "edge_exact")
    row = nfet(layout, "edge_exact_row", fingers=1)
    place(top, row)
    guard_ring(top, "ptap", row.gate_box(0), "VSS")
    return top


# rings that must fail

def tap_gap(layout):
    top, ring = ringed(layout, "tap_gap")
    cut(top, "tap", across_top(ring, 5))
    return top


def implant_gap(layout):
    top, ring = ringed(layout, "implant_gap")
    cut(top, "psdm", across_top(ring, 5, reach=200))
    return top


def metal_only(layout):
    top, ring = ringed(layout, "metal_only")
    for name in ("tap", "licon", "li"):
        cut(top, name, across_top(ring, SLOT))
    return top


def wrong_kind(layout):
    return ringed(layout, "wrong_kind", "nwell", nfet)[0]


def wrong_kind_pmos(layout):
    top = shapes.new_cell(layout, "wrong_kind_pmos")
    box = place(top, pfet(layout, "wrong_kind_pmos_row"))
    rect(top, "nwell", box)
    guard_ring(top, "ptap", box.grow(RING_CLEARANCE), "VSS")
    return top


def outside(layout):
    top, ring = ringed(layout, "outside")
    place(top, nfet(layout, "outside_stray"), ring.outer.x2 + 1000)
    return top


def part_of_device(layout):
    top = shapes.new_cell(layout, "part_of_device")
    row = nfet(layout, "part_of_device_row", fingers=4)
    box = place(top, row)

    # the hole ends across the third finger and leaves the fourth out
    middle = (row.gate_box(2).x1 + row.gate_box(2).x2) // 2
    guard_ring(top, "ptap", Box(box.x1 - RING_CLEARANCE, box.y1 - RING_CLEARANCE, middle - middle % tech.GRID_NM,
                                box.y2 + RING_CLEARANCE), "VSS")
    return top


def other_well(layout):
    top, ring = ringed(layout, "other_well", "nwell", pfet)

    # the ring keeps a frame of well under its tap and the device gets an island of its own
    cut(top, "nwell", ring.inner.grow(-180))
    rect(top, "nwell", shapes.bbox(top.layout().cell("other_well_row"), FRONT_LAYERS))
    return top


def edge_past(layout, side):
    top = shapes.new_cell(layout, f"edge_past_{side}")
    row = nfet(layout, f"edge_past_{side}_row", fingers=1)
    place(top, row)
    gate = row.gate_box(0)
    hole = Box(gate.x1 + 5, gate.y1, gate.x2, gate.y2) if side == "left" else Box(gate.x1, gate.y1, gate.x2, gate.y2 - 5)
    guard_ring(top, "ptap", hole, "VSS")
    return top


def no_implant(layout):
    top = shapes.new_cell(layout, "no_implant")
    rect(top, "diff", Box(0, 0, 1500, 1000))
    rect(top, "poly", Box(500, -130, 1000, 1130))
    guard_ring(top, "ptap", Box(-1000, -1000, 2500, 2000), "VSS")
    return top


def resistor_outside(layout):
    top = shapes.new_cell(layout, "resistor_outside")
    place(top, resistor(layout, "resistor_outside_bars", 0.69, 2.0, 2))
    return top


# inputs the check cannot judge

def ring_only(layout):
    top = shapes.new_cell(layout, "ring_only")
    guard_ring(top, "ptap", Box(0, 0, 4000, 3000), "VSS")
    return top


def two_tops(layout):
    top = ptap_ring(layout)
    stray = shapes.new_cell(layout, "stray")
    rect(stray, "met1", Box(0, 0, 1000, 1000))
    return top


def no_top(layout):
    return None


def write(builder, folder, *args):
    layout = shapes.new_layout()
    builder(layout, *args)
    path = folder / f"{builder.__name__}{''.join(f'_{arg}' for arg in args)}.gds"
    layout.write(str(path), kdb.SaveLayoutOptions())
    return path
