import argparse
import sys
from pathlib import Path

import klayout.db as kdb

from ladcc import tech
from ladcc.primitives import shapes
from ladcc.primitives.diff_pair import diff_pair
from ladcc.primitives.guard_ring import guard_ring
from ladcc.primitives.mim_array import mim_array
from ladcc.primitives.mirror import mirror
from ladcc.primitives.mos import transistor
from ladcc.primitives.resistor import resistor
from ladcc.primitives.shapes import Box, pin, rect

RING_CLEARANCE = 400
FRONT_LAYERS = ("diff", "poly", "licon", "npc", "nsdm", "psdm", "lvtn", "li", "mcon", "met1", "via")


def _tie_bus(cell, bus, ring):
    # carry the rail bus over both sides of the ring and drop onto its metal
    side, box = bus
    wide = Box(ring.outer.x1, box.y1, ring.outer.x2, box.y2)
    rect(cell, "met2", wide)
    via = tech.nm(tech.RULES["via.1a"])
    space = tech.rule_nm("via.2")
    for column in (ring.metal[2], ring.metal[3]):
        area = Box(column.x1, box.y1, column.x2, box.y2).grow(-tech.rule_nm("via.5a"), -tech.rule_nm("via.4a"))
        placed = shapes.cuts(cell, "via", area, via, space)
        if not placed:
            raise ValueError("no via fits between the rail bus and the ring")


def ringed(layout, name, block, kind, rail, labels, clearance=RING_CLEARANCE):
    """Top cell with `block` inside a guard ring on `rail`, and its buses labelled as ports."""
    top = shapes.new_cell(layout, name)
    top.insert(kdb.CellInstArray(block.cell.cell_index(), kdb.Trans()))
    content = shapes.bbox(block.cell, FRONT_LAYERS)
    ring = guard_ring(top, kind, content.grow(clearance), rail)
    if rail in block.buses:
        _tie_bus(top, block.buses[rail], ring)
    for net in labels:
        side, box = block.buses[net]
        pin(top, "met2", net, Box(box.x1, box.y1, box.x1 + 600, box.y2))
    bottom = ring.metal[0]
    pin(top, "met1", rail, Box(bottom.x1 + 600, bottom.y1, bottom.x1 + 1200, bottom.y2))
    return top, ring


def mirror_n12(layout):
    block = mirror(layout, "mirror_n12_row", "nfet_01v8_lvt", 2.0, 0.5, (1, 2), rail="VSS")
    return ringed(layout, "mirror_n12", block.row, "ptap", "VSS", ["IN", "OUT"])


def mirror_p21(layout):
    block = mirror(layout, "mirror_p21_row", "pfet_01v8_lvt", 2.0, 0.5, (2, 1), rail="VDD", well=False)
    return ringed(layout, "mirror_p21", block.row, "nwell", "VDD", ["IN", "OUT"])


def mirror_ncas(layout):
    block = mirror(layout, "mirror_ncas_row", "nfet_01v8_lvt", 2.0, 0.5, (2, 2), rail="VSS", cascode="VC")
    return ringed(layout, "mirror_ncas", block.row, "ptap", "VSS", ["IN", "OUT", "VC"])


def native_follower(layout):
    row = transistor(layout, "native_follower_row", "nfet_03v3_nvt", 5.0, 0.5, 4)
    return ringed(layout, "native_follower", row, "ptap", "VSS", ["D", "G", "S"])


# the ring is the well, so the body follows the source
def pfet_own_well(layout):
    row = transistor(layout, "pfet_own_well_row", "pfet_01v8_lvt", 5.0, 0.35, 4, well=False)
    return ringed(layout, "pfet_own_well", row, "nwell", "S", ["D", "G"])


def pair_p50(layout):
    block = diff_pair(layout, "pair_p50_pair", "pfet_01v8_lvt", 6.25, 1.0, 4, pattern="ABBA", well=False)
    return ringed(layout, "pair_p50", block, "nwell", "VDD", ["GA", "GB", "DA", "DB", "S"])


def pair_n2d(layout):
    block = diff_pair(layout, "pair_n2d_pair", "nfet_01v8_lvt", 5.0, 0.5, 4, pattern="AB/BA")
    return ringed(layout, "pair_n2d", block, "ptap", "VSS", ["GA", "GB", "DA", "DB", "S"])


RES_XHIGH70 = {"w": 0.69, "l": 5.58, "segments": 4}


def res_xhigh70(layout):
    block = resistor(layout, "res_xhigh70_array", **RES_XHIGH70, ends=("A", "B"), dummy="VSS")

    # the ring's psdm must keep psdm.1 from the resistor's own
    clearance = tech.rule_nm("psdm.1") + tech.rule_nm("psd.5a")
    return ringed(layout, "res_xhigh70", block, "ptap", "VSS", ["A", "B"], clearance=clearance)


RES_LOAD1K = {"w": 5.73, "l": 2.75, "segments": 1}


def res_load1k(layout):
    block = resistor(layout, "res_load1k_array", **RES_LOAD1K, ends=("A", "B"), dummy="VSS")
    clearance = tech.rule_nm("psdm.1") + tech.rule_nm("psd.5a")
    return ringed(layout, "res_load1k", block, "ptap", "VSS", ["A", "B"], clearance=clearance)


MIM_ARRAY4 = {"w": 1.0, "l": 1.0, "weights": (1, 1, 2, 4, 8)}


# the ring taps the substrate under the array and carries the dummy net
def mim_array4(layout):
    block = mim_array(layout, "mim_array4_array", **MIM_ARRAY4, top="TOP", dummy="VSS")
    top = shapes.new_cell(layout, "mim_array4")
    top.insert(kdb.CellInstArray(block.cell.cell_index(), kdb.Trans()))
    extent = block.cell.bbox()
    content = Box(extent.left, extent.bottom, extent.right, extent.top)
    ring = guard_ring(top, "ptap", content.grow(RING_CLEARANCE), "VSS")

    side, bus = block.buses["VSS"]
    rect(top, "met1", Box(ring.outer.x1, bus.y1, ring.outer.x2, bus.y2))
    for net in ("TOP",) + block.nets:
        side, box = block.buses[net]
        pin(top, "met1", net, Box(box.x1, box.y1, box.x1 + 600, box.y2))
    bottom = ring.metal[0]
    pin(top, "met1", "VSS", Box(bottom.x1 + 600, bottom.y1, bottom.x1 + 1200, bottom.y2))
    return top, ring


CELLS = {
    "mirror_n12": mirror_n12,
    "mirror_p21": mirror_p21,
    "mirror_ncas": mirror_ncas,
    "native_follower": native_follower,
    "pfet_own_well": pfet_own_well,
    "pair_p50": pair_p50,
    "pair_n2d": pair_n2d,
    "res_xhigh70": res_xhigh70,
    "res_load1k": res_load1k,
    "mim_array4": mim_array4,
}


def build(name, out_dir):
    layout = shapes.new_layout()
    top, _ = CELLS[name](layout)
    path = Path(out_dir) / f"{name}.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path), kdb.SaveLayoutOptions())
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ladcc.cells")
    parser.add_argument("out", help="folder for the GDS files")
    parser.add_argument("names", nargs="*", help="cells to build (default: all)")
    args = parser.parse_args(argv)
    for name in args.names or CELLS:
        if name not in CELLS:
            print(f"cells: no test cell {name}", file=sys.stderr)
            return 2
        print(build(name, args.out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
