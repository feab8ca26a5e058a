import klayout.db as kdb
import pytest

from ladcc import tech
from ladcc.primitives import shapes


def region(cell, name):
    return kdb.Region(cell.begin_shapes_rec(shapes.layer(cell.layout(), name))).merged()


def all_shapes(cell):
    layout = cell.layout()
    for index in layout.layer_indexes():
        iterator = cell.begin_shapes_rec(index)
        while not iterator.at_end():
            shape = iterator.shape()
            if shape.is_box() or shape.is_polygon() or shape.is_path():
                yield shape.polygon.transformed(iterator.trans())
            iterator.next()


def off_grid(cell):
    found = []
    for polygon in all_shapes(cell):
        for point in polygon.each_point_hull():
            if point.x % tech.GRID_NM or point.y % tech.GRID_NM:
                found.append((point.x, point.y))
    return found


@pytest.fixture
def layout():
    return shapes.new_layout()
