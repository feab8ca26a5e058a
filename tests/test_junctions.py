import math
import re
import shutil
import subprocess
from collections import defaultdict

import pytest

from conftest import region
from ladcc import cells, tech
from ladcc.primitives.mos import junctions, transistor
from ladcc.studies import junctions as study
from ladcc.studies.junctions import JunctionError

MAGIC_DEVICE = re.compile(r"^X\S+ (\S+) \S+ (\S+) \S+ (sky130_fd_pr__\w+) (.*)$")
MAGIC_SCRIPT = """gds flatglob *_row
gds read {gds}
load {cell}
extract all
ext2spice format ngspice
ext2spice scale off
ext2spice cthresh infinite
ext2spice -o {out}
quit -noprompt
"""


# junctions() by hand

def test_four_fingers_of_five_um_by_hand():
    found = junctions(5.0, 0.5, 4)
    assert found.source_area == pytest.approx(3 * 0.29 * 5, rel=1e-12)
    assert found.drain_area == pytest.approx(2 * 0.29 * 5, rel=1e-12)
    assert found.source_perimeter == pytest.approx(3 * 2 * (0.29 + 5), rel=1e-12)
    assert found.drain_perimeter == pytest.approx(2 * 2 * (0.29 + 5), rel=1e-12)
    assert tuple(found) == (found.drain_area, found.source_area, found.drain_perimeter, found.source_perimeter)


def test_one_finger_has_equal_sides():
    found = junctions(1.0, 0.15, 1)
    assert found.drain_area == found.source_area == pytest.approx(0.29)
    assert found.drain_perimeter == found.source_perimeter == pytest.approx(2.58)


@pytest.mark.parametrize("fingers, sources, drains", [(2, 2, 1), (3, 2, 2), (4, 3, 2), (7, 4, 4), (16, 9, 8)])
def test_region_counts_of_odd_and_even_rows(fingers, sources, drains):
    found = junctions(10.0, 0.7, fingers)
    assert found.source_area == pytest.approx(sources * 2.9)
    assert found.drain_area == pytest.approx(drains * 2.9)
    assert found.source_perimeter == pytest.approx(sources * 20.58)
    assert found.drain_perimeter == pytest.approx(drains * 20.58)


def test_width_is_snapped_as_drawn():
    assert junctions(0.4213, 0.5, 1).drain_area == pytest.approx(0.29 * 0.42)
    assert junctions(0.003, 0.5, 1).drain_area == pytest.approx(0.29 * 0.005)
    with pytest.raises(ValueError, match="snaps to nothing"):
        junctions(0.002, 0.5, 1)


@pytest.mark.parametrize("w, l, fingers", [(5.0, 0.5, 0), (5.0, 0.5, -1), (5.0, 0.5, 2.0), (5.0, 0.5, True),
                                           (-5.0, 0.5, 4), (5.0, -0.5, 4), (0.0, 0.5, 4), (math.nan, 0.5, 4),
                                           (5.0, math.nan, 4), (math.inf, 0.5, 4), ("5", 0.5, 4)])
def test_refuses_bad_sizes(w, l, fingers):
    with pytest.raises(ValueError):
        junctions(w, l, fingers)


# junctions() against the drawn diffusion

@pytest.mark.parametrize("device, w, l, fingers", [("nfet_01v8_lvt", 1.0, 0.5, 1), ("pfet_01v8_lvt", 2.0, 0.35, 2),
                                                   ("nfet_03v3_nvt", 5.0, 0.5, 3), ("nfet_01v8_lvt", 0.4213, 0.5021, 6)])
def test_matches_the_drawn_regions(layout, device, w, l, fingers):
    row = transistor(layout, "device", device, w, l, fingers)
    islands = sorted((region(row.cell, "diff") - region(row.cell, "poly")).each(), key=lambda polygon: polygon.bbox().left)
    assert len(islands) == fingers + 1
    area, perimeter = defaultdict(float), defaultdict(float)
    for net, island in zip(row.regions, islands):
        area[net] += island.area() * 1e-6
        perimeter[net] += island.perimeter() * 1e-3
    found = junctions(w, l, fingers)
    assert found.drain_area == pytest.approx(area["D"], rel=1e-9)
    assert found.source_area == pytest.approx(area["S"], rel=1e-9)
    assert found.drain_perimeter == pytest.approx(perimeter["D"], rel=1e-9)
    assert found.source_perimeter == pytest.approx(perimeter["S"], rel=1e-9)


# junctions() against Magic's extraction

def magic_junctions(text):
    """Area and perimeter per net of Magic's ngspice netlist, ad/pd on the first node and as/ps on the third."""
    area, perimeter, devices = defaultdict(float), defaultdict(float), []
    for line in text.splitlines():
        if not line.startswith("X"):
            continue
        match = MAGIC_DEVICE.match(line)
        if not match:
            raise ValueError(f"unread device line: {line}")
        first, third, model, rest = match.groups()
        values = dict(re.findall(r"(\w+)=(\S+)", rest))
        missing = {"ad", "as", "pd", "ps", "w", "l"} - values.keys()
        if missing:
            raise ValueError(f"{line}: no {', '.join(sorted(missing))}")
        area[first] += float(values["ad"])
        perimeter[first] += float(values["pd"])
        area[third] += float(values["as"])
        perimeter[third] += float(values["ps"])
        devices.append((model, float(values["w"]), float(values["l"])))
    if not devices:
        raise ValueError("no device in the netlist")
    return area, perimeter, devices


def test_magic_reader_refuses_garbled_netlists():
    with pytest.raises(ValueError, match="no device"):
        magic_junctions("* nothing extracted\n")
    with pytest.raises(ValueError, match="no ad"):
        magic_junctions("X0 S G D VSS sky130_fd_pr__nfet_03v3_nvt pd=5.29 as=0.725 ps=5.29 w=5 l=0.5\n")
    with pytest.raises(ValueError, match="unread"):
        magic_junctions("X0 S G D sky130_fd_pr__nfet_03v3_nvt ad=1 pd=5.29 as=0.725 ps=5.29 w=5 l=0.5\n")


# the pfet row draws no well of its own, so every *_row cell is flattened into the ring cell that holds the well
@pytest.mark.parametrize("cell, model, w, l, fingers", [("native_follower", "sky130_fd_pr__nfet_03v3_nvt", 5.0, 0.5, 4),
                                                        ("pfet_own_well", "sky130_fd_pr__pfet_01v8_lvt", 5.0, 0.35, 4)])
def test_matches_magic_extraction(tmp_path, cell, model, w, l, fingers):
    magic = shutil.which("magic")
    assert magic, "magic is not on PATH"
    rcfile = tech.kit_dir() / "libs.tech" / "magic" / "sky130A.magicrc"
    assert rcfile.is_file(), f"missing {rcfile}"
    gds = cells.build(cell, tmp_path)
    out = tmp_path / f"{cell}.spice"
    script = tmp_path / "extract.tcl"
    script.write_text(MAGIC_SCRIPT.format(gds=gds, cell=cell, out=out.name))
    result = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script)], cwd=tmp_path,
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    assert out.is_file(), result.stdout + result.stderr

    area, perimeter, devices = magic_junctions(out.read_text())
    assert devices == [(model, w, l)] * fingers
    found = junctions(w, l, fingers)
    assert area["D"] == pytest.approx(found.drain_area, rel=0.01)
    assert area["S"] == pytest.approx(found.source_area, rel=0.01)
    # Magic and junctions() both give each region's whole outline, gate edges included, so the two
    # perimeters differ only by Magic's printed rounding. Leaving the gate edges out of one side
    # would move these by F x W (60 % here), far outside 1 %.
    assert perimeter["D"] == pytest.approx(found.drain_perimeter, rel=0.01)
    assert perimeter["S"] == pytest.approx(found.source_perimeter, rel=0.01)


# the study tool

def convert(text):
    return study.convert(text, "case.spice")


def test_hand_case_line():
    line = "XM d g s b sky130_fd_pr__nfet_03v3_nvt W=5 L=0.5 m=4 mult=4\n"
    assert convert(line) == line.rstrip() + " ad=0.725 as=1.0875 pd=5.29 ps=7.935\n"


@pytest.mark.parametrize("line, added", [
    ("XM d g s b sky130_fd_pr__pfet_01v8_lvt w=10 l=0.7 M=16", "ad=1.45 as=1.63125 pd=10.29 ps=11.5763"),
    ("XM d g s b sky130_fd_pr__nfet_01v8 W=5 L=0.5", "ad=1.45 as=1.45 pd=10.58 ps=10.58"),
    ("xm d g s b SKY130_FD_PR__PFET_01V8 W = 5 L = 0.15 m=2", "ad=0.725 as=1.45 pd=5.29 ps=10.58"),
])
def test_every_kit_model_and_case(line, added):
    assert convert(line + "\n") == f"{line} {added}\n"


def test_inline_comment_stays_last():
    line = "XM d g s b sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 m=1 ; one finger\n"
    assert convert(line) == "XM d g s b sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; one finger\n"


def test_continued_line_gets_the_parameters_on_its_last_line():
    text = "XM d g s b sky130_fd_pr__nfet_01v8_lvt\n+ W=5 L=0.5\n+ m=4\n"
    assert convert(text) == "XM d g s b sky130_fd_pr__nfet_01v8_lvt\n+ W=5 L=0.5\n+ m=4 ad=0.725 as=1.0875 pd=5.29 ps=7.935\n"


def test_other_lines_pass_unchanged():
    text = "\n".join([
        "* XM d g s b sky130_fd_pr__nfet_01v8_lvt W=5 L=0.5",
        ".subckt ccii_core X Y Z VDD VSS AO AI rtc=1",
        "xamp Y X AO VDD VSS ibn1 amp",
        "XRFA VDD fl VSS sky130_fd_pr__res_xhigh_po_1p41 l={14.4*rtc}",
        "XHV d g s b sky130_fd_pr__nfet_g5v0d10v5 W=5 L=0.5",
        "CAO AO VSS 1p",
        "",
        ".ends",
        ".control",
        "meas ac gain find transfer at = 100k",
        ".endc",
    ]) + "\n"
    assert convert(text) == text


@pytest.mark.parametrize("line, message", [
    ("XM d g s b sky130_fd_pr__nfet_01v8_lvt L=0.5 m=4", "needs W"),
    ("XM d g s b sky130_fd_pr__nfet_01v8_lvt W=5 m=4", "needs L"),
    ("XM d g s b sky130_fd_pr__nfet_01v8_lvt W=5 L=0.5 ad=1", "already sets ad"),
    ("XM d g s b sky130_fd_pr__nfet_01v8_lvt W=5 L=0.5 AS=1", "already sets as"),
    ("XM d g s b sky130_fd_pr__nfet_01v8_lvt W=5 L=0.5 pd=1", "already sets pd"),
    ("XM d g s b sky130_fd_pr__nfet_01v8_lvt W=5 L=0.5\n+ ps=1", "already sets ps"),
    ("XM d g s b sky130_fd_pr__nfet_01v8_lvt W=5 L=0.5 nf=2", "already sets nf"),
    ("XM d g s b sky130_fd_pr__nfet_01v8_lvt W={w} L=0.5", "not a plain number"),
    ("XM d g s b sky130_fd_pr__nfet_01v8_lvt W=5 L=0.5 m=0", "at least 1"),
    ("XM d g s b sky130_fd_pr__nfet_01v8_lvt W=5 L=0.5 m=2.5", "whole number"),
    ("XM d g s b sky130_fd_pr__nfet_01v8_lvt W=-5 L=0.5", "positive size"),
    ("XM d g s sky130_fd_pr__nfet_01v8_lvt W=5 L=0.5", "four"),
])
def test_refused_lines(line, message):
    with pytest.raises(JunctionError, match=message):
        convert("* case\n" + line + "\n")


def test_refusal_names_the_line():
    with pytest.raises(JunctionError, match=r"case.spice:3: "):
        convert("* case\n\nXM d g s b sky130_fd_pr__nfet_01v8_lvt L=0.5\n")


def test_command_writes_the_generated_line(tmp_path):
    source = tmp_path / "in.spice"
    source.write_text("* cell\nXM d g s b sky130_fd_pr__nfet_01v8_lvt W=5 L=0.5 m=4\n")
    target = tmp_path / "out" / "cell.spice"
    assert study.main([str(source), str(target)]) == 0
    lines = target.read_text().splitlines()
    assert lines[0] == f"* generated by python -m ladcc.studies.junctions from {source}, do not edit"
    assert lines[1] == "* cell"
    assert lines[2].endswith("ad=0.725 as=1.0875 pd=5.29 ps=7.935")


def test_command_fails_on_a_missing_input(tmp_path, capsys):
    target = tmp_path / "out.spice"
    assert study.main([str(tmp_path / "nofile.spice"), str(target)]) == 1
    assert "no netlist" in capsys.readouterr().err
    assert not target.exists()


def test_command_fails_on_a_bad_line_and_writes_nothing(tmp_path, capsys):
    source = tmp_path / "in.spice"
    source.write_text("XM d g s b sky130_fd_pr__nfet_01v8_lvt W=5 L=0.5 ad=1\n")
    target = tmp_path / "out.spice"
    assert study.main([str(source), str(target)]) == 1
    assert "already sets ad" in capsys.readouterr().err
    assert not target.exists()
