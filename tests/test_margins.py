from pathlib import Path

import pytest

from ladcc.studies import margins
from ladcc.studies.margins import MarginError

CASES = Path(__file__).resolve().parent / "cases"
NETLIST = (CASES / "margins_netlist.spice").read_text()
PROBES = ["@m.xdut.xa.msky130_fd_pr__nfet_01v8_lvt", "@m.xdut.xb.msky130_fd_pr__pfet_01v8_lvt"]


def printed(label, first, second):
    lines = [f"margins {label}".rstrip()]
    for probe, (vds, vdsat) in zip(PROBES, (first, second)):
        lines += [f"{probe}[vds] = {vds:.10e}", f"{probe}[vdsat] = {vdsat:.10e}"]
    return "\n".join(lines) + "\n"


def test_walk_finds_every_mos_device_below_the_cell():
    found = margins.devices(NETLIST, "top")
    assert [(path, polarity) for path, polarity, _ in found] == [
        (("xcore", "xleaf", "xn1"), "n"), (("xcore", "xp1"), "p"), (("xcore", "xn2"), "n")]
    assert margins.labels([path for path, _, _ in found]) == ["leaf_n1", "p1", "n2"]
    assert margins.vector("xdut", found[2][0], found[2][2]) == "@m.xdut.xcore.xn2.msky130_fd_pr__nfet_03v3_nvt"


@pytest.mark.parametrize("case, cell, message", [
    ("margins_undefined.spice", "top", "does not define"),
    ("margins_no_ends.spice", "top", "has no .ends"),
    ("margins_netlist.spice", "nocell", "no subcircuit nocell"),
])
def test_unreadable_netlist_fails(case, cell, message):
    with pytest.raises(MarginError, match=message):
        margins.devices((CASES / case).read_text(), cell)


def test_a_device_just_past_zero_margin_is_the_least():
    points, _ = margins.read(printed("", (0.3, 0.1), (0.2, 0.2001)), PROBES, [""])
    figures = margins.margins(points, PROBES, ["a", "b"])
    assert figures["margin_b"] == pytest.approx(-0.1)
    assert figures["least_margin"] == pytest.approx(-0.1)


@pytest.mark.parametrize("first, second", [((0.35, 0.1), (0.3, 0.1)), ((0.3, 0.1), (0.35, 0.1))])
def test_least_of_unequal_margins_in_both_orders(first, second):
    points, _ = margins.read(printed("m050", first, second), PROBES, ["m050"])
    figures = margins.margins(points, PROBES, ["a", "b"])
    assert figures["least_margin_m050"] == pytest.approx(200)
    assert sorted([figures["margin_m050_a"], figures["margin_m050_b"]]) == pytest.approx([200, 250])


def test_deck_figures_pass_through():
    _, figures = margins.read("ix_ratio = 9.2706e-01\n" + printed("", (0.3, 0.1), (0.3, 0.1)), PROBES, [""])
    assert figures == {"ix_ratio": pytest.approx(0.92706)}


@pytest.mark.parametrize("output, errors, message", [
    (printed("", (0.3, 0.1), (0.3, 0.1)).replace("3.0000000000e-01", "three", 1), "", "cannot read 'three'"),
    (printed("", (0.3, 0.1), (0.3, 0.1)).replace("1.0000000000e-01", "nan", 1), "", "nan"),
    ("\n".join(printed("", (0.3, 0.1), (0.3, 0.1)).splitlines()[:-1]), "", "no vds and vdsat"),
    ("ix_ratio = 1\n", "", "no margins"),
    (printed("", (0.3, 0.1), (0.3, 0.1)), "Error: no such vector xdut.b", "ngspice: Error"),
])
def test_garbled_output_fails(output, errors, message):
    with pytest.raises(MarginError, match=message):
        margins.read(output, PROBES, [""], errors)


def test_pfet_sign_is_checked():
    points, _ = margins.read(printed("", (0.3, 0.1), (-0.3, -0.1)), PROBES, [""])
    with pytest.raises(MarginError, match="not a magnitude"):
        margins.margins(points, PROBES, ["a", "b"])


def test_deck_is_composed_with_the_run_files():
    deck, found = margins.compose("title\nvsup vdd 0 {vdd}\n.control\nop\nmargins\n.endc\n.end\n", "h.spice", "n.spice", PROBES)
    assert found == [""]
    assert deck.startswith('title\n.include "h.spice"\n.include "n.spice"\n')
    assert f"print {PROBES[1]}[vds] {PROBES[1]}[vdsat]" in deck
    assert deck.count(".end\n") == 1


@pytest.mark.parametrize("deck, message", [
    ("title\n.control\nop\n.endc\n", "never asks for margins"),
    ("title\n.control\nmargins p1\nmargins p1\n.endc\n", "asks twice"),
    (".include x\n.control\nmargins\n.endc\n", "no title"),
])
def test_deck_without_its_requests_fails(deck, message):
    with pytest.raises(MarginError, match=message):
        margins.compose(deck, "h.spice", "n.spice", PROBES)


def test_point_is_read_from_the_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* sf_cold kx=2.5 rtc=1.17196 vy=0.75 vz=0.5\n.temp -40\n")
    assert margins.point(header) == "sf_cold kx=2.5 rtc=1.17196 vy=0.75 vz=0.5"
    header.write_text(".temp -40\n")
    with pytest.raises(MarginError, match="cannot read the run"):
        margins.point(header)
    with pytest.raises(MarginError, match="no header"):
        margins.point(tmp_path / "none.spice")


def test_main_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert margins.main(["op.spice", "--cell", "ccii", "--instance", "xdut"]) == 1
    assert "not set" in capsys.readouterr().err
