from dataclasses import dataclass

import klayout.db as kdb

from ladcc import tech


@dataclass(frozen=True)
class Box:
    x1: int
    y1: int
    x2: int
    y2: int

    def __post_init__(self):
        if self.x2 < self.x1 or self.y2 < self.y1:
            raise ValueError(f"inverted box {self}")

    @property
    def width(self):
        return self.x2 - self.x1

    @property
    def height(self):
        return self.y2 - self.y1

    @property
    def center(self):
        return ((self.x1 + self.x2) // 2, (self.y1 + self.y2) // 2)

    def grow(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.x1 - dx, self.y1 - dy, self.x2 + dx, self.y2 + dy)

    def moved(self, dx, dy):
        return Box(self.x1 + dx, self.y1 + dy, self.x2 + dx, self.y2 + dy)

    def union(self, other):
        return Box(min(self.x1, other.x1), min(self.y1, other.y1), max(self.x2, other.x2), max(self.y2, other.y2))

    def to_kdb(self):
        return kdb.Box(self.x1, self.y1, self.x2, self.y2)


def new_layout():
    layout = kdb.Layout()
    layout.dbu = tech.DBU_UM
    return layout


def new_cell(layout, name):
    # klayout.db renames a second cell of the same name to name$1, which LVS would never find
    if layout.has_cell(name):
        raise ValueError(f"a cell named {name} exists already")
    return layout.create_cell(name)


def layer(layout, name):
    number, datatype = tech.LAYERS[name]
    return layout.layer(number, datatype)


def check_grid(box):
    for value in (box.x1, box.y1, box.x2, box.y2):
        if value % tech.GRID_NM:
            raise ValueError(f"{box} is off the {tech.GRID_NM} nm grid")


def rect(cell, name, box):
    check_grid(box)
    cell.shapes(layer(cell.layout(), name)).insert(box.to_kdb())
    return box


def pin(cell, metal, net, box):
    rect(cell, metal, box)
    rect(cell, f"{metal}_pin", box)
    x, y = box.center
    cell.shapes(layer(cell.layout(), f"{metal}_pin")).insert(kdb.Text(net, kdb.Trans(x - x % tech.GRID_NM, y - y % tech.GRID_NM)))


def cut_positions(start, stop, size, space):
    # centred run of cuts between start and stop, on the grid
    span = stop - start
    count = (span + space) // (size + space)
    if count < 1:
        return []
    used = count * size + (count - 1) * space
    offset = (span - used) // 2
    offset -= offset % tech.GRID_NM
    return [start + offset + index * (size + space) for index in range(count)]


def cuts(cell, name, area, size, space):
    placed = []
    for x in cut_positions(area.x1, area.x2, size, space):
        for y in cut_positions(area.y1, area.y2, size, space):
            placed.append(rect(cell, name, Box(x, y, x + size, y + size)))
    return placed


def bbox(cell, names):
    result = None
    for name in names:
        region = kdb.Region(cell.begin_shapes_rec(layer(cell.layout(), name)))
        if region.is_empty():
            continue
        box = region.bbox()
        found = Box(box.left, box.bottom, box.right, box.top)
        result = found if result is None else result.union(found)
    return result
