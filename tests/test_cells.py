import re
from pathlib import Path

import klayout.db as kdb
import pytest

from conftest import region
from ladcc import cells
from ladcc.primitives import shapes

ROOT = Path(__file__).resolve().parent.parent
RINGS = {"mirror_n12": "ptap", "mirror_p21": "nwell", "mirror_ncas": "ptap", "native_follower": "ptap", "pfet_own_well": "nwell",
         "pair_p50": "nwell", "pair_n2d": "ptap", "res_xhigh70": "ptap", "res_load1k": "ptap", "mim_array4": "ptap"}


def ports(name):
    text = (ROOT / "cells" / f"{name}.spice").read_text()
    return re.search(rf"^\.subckt {name} (.*)$", text, re.M).group(1).split()


def labels(cell, metal):
    found = {}
    for shape in cell.shapes(shapes.layer(cell.layout(), f"{metal}_pin")).each():
        if shape.is_text():
            found[shape.text.string] = shape.text.trans.disp
    return found


@pytest.mark.parametrize("name", sorted(cells.CELLS))
def test_every_port_is_labelled_on_metal(layout, name):
    top, _ = cells.CELLS[name](layout)
    found = {}
    for metal in ("met1", "met2"):
        drawn = region(top, metal)
        for net, point in labels(top, metal).items():
            assert drawn.interacting(kdb.Region(kdb.Box(point, point).enlarged(1))).count() == 1, net
            found[net] = metal
    assert sorted(found) == sorted(ports(name))


@pytest.mark.parametrize("name", sorted(cells.CELLS))
def test_block_sits_inside_its_ring(layout, name):
    top, ring = cells.CELLS[name](layout)
    child = next(top.each_child_cell())
    content = shapes.bbox(layout.cell(child), cells.FRONT_LAYERS)
    assert ring.inner.x1 < content.x1 and content.x2 < ring.inner.x2
    assert ring.inner.y1 < content.y1 and content.y2 < ring.inner.y2
    assert ring.kind == RINGS[name]


def test_own_well_follows_the_source(layout):
    top, ring = cells.pfet_own_well(layout)
    assert ring.kind == "nwell" and ring.net == "S"
    assert (region(top, "diff") - region(top, "nwell")).is_empty()
    assert "VDD" not in labels(top, "met1") and "VDD" not in labels(top, "met2")


def test_build_writes_gds(tmp_path):
    path = cells.build("mirror_n12", tmp_path)
    layout = kdb.Layout()
    layout.read(str(path))
    assert layout.top_cell().name == "mirror_n12"


def test_unknown_cell_fails(tmp_path, capsys):
    assert cells.main([str(tmp_path), "mirror_none"]) == 2
    assert "no test cell" in capsys.readouterr().err
