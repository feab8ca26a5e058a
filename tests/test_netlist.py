import copy
import json
import re
from pathlib import Path

import pytest

from ladcc.ccii import netlist
from ladcc.ccii.netlist import SizingError

CASES = Path(__file__).resolve().parent / "cases"
OWN = ("bias_tr", "amp", "ccii_core", "ccii")


@pytest.fixture
def sizing():
    return netlist.load(CASES / "ccii_sizing.json")


def changed(sizing, cell, name, **values):
    result = copy.deepcopy(sizing)
    result[cell][name].update(values)
    return result


def instances(text):
    return [line.split() for line in text.splitlines() if line and line[0] not in "*." and line.strip()]


# rendering

def test_known_sizing_matches_the_committed_netlist(sizing):
    assert netlist.render(sizing) == (CASES / "ccii_netlist.spice").read_text()


def test_shipped_sizing_renders_and_names_its_source():
    sizing = netlist.load(netlist.SIZING)
    assert "topology study" in sizing["source"]
    assert ".subckt ccii X Y Z VDD VSS\n" in netlist.render(sizing)


def test_conveyor_holds_only_kit_devices_and_own_subcircuits(sizing):
    text = netlist.render(sizing)
    defined = re.findall(r"(?m)^\.subckt (\w+)", text)
    assert defined == list(OWN)
    for words in instances(text):
        assert words[0][0] in "xX", words
        target = next(word for word in reversed(words) if "=" not in word)
        assert target in OWN or target.startswith("sky130_fd_pr__"), words


def test_every_multi_finger_device_sets_mult_and_own_subcircuits_take_none(sizing):
    for words in instances(netlist.render(sizing)):
        parameters = dict(word.split("=", 1) for word in words if "=" in word)
        target = next(word for word in reversed(words) if "=" not in word)
        if target in OWN:
            assert not parameters, words
        elif "m" in parameters:
            assert int(parameters["m"]) > 1 and parameters["mult"] == parameters["m"], words
        else:
            assert "mult" not in parameters, words


def test_resistor_takes_the_model_of_its_width(sizing):
    text = netlist.render(changed(sizing, "bias_tr", "XR1", w=0.69, l=12.5))
    assert "XR1 X VSS VSS sky130_fd_pr__res_xhigh_po_0p69 l=12.5\n" in text


def test_least_width_and_longest_native_length_pass(sizing):
    text = netlist.render(changed(sizing, "ccii_core", "XNAT", w=0.42, l=0.9))
    assert "XNAT nd AI X VSS sky130_fd_pr__nfet_03v3_nvt W=0.42 L=0.9 m=8 mult=8\n" in text


# refusals

def test_missing_entry_fails(sizing):
    del sizing["ccii_core"]["XNAT"]
    with pytest.raises(SizingError, match="no entry ccii_core.XNAT"):
        netlist.render(sizing)


@pytest.mark.parametrize("key", ["w", "l", "fingers", "device"])
def test_missing_value_fails(sizing, key):
    del sizing["amp"]["XTAIL"][key]
    with pytest.raises(SizingError, match=f"amp.XTAIL.*missing {key}"):
        netlist.render(sizing)


@pytest.mark.parametrize("value", ["10", None, True, float("nan"), float("inf"), [10]])
def test_non_numeric_width_fails(sizing, value):
    with pytest.raises(SizingError, match="w is not a number"):
        netlist.render(changed(sizing, "ccii_core", "XPIN", w=value))


@pytest.mark.parametrize("fingers", [0, 2.5, "4", True])
def test_finger_count_must_be_whole(sizing, fingers):
    with pytest.raises(SizingError, match="fingers must be a whole number"):
        netlist.render(changed(sizing, "ccii_core", "XPIN", fingers=fingers))


def test_width_just_below_the_device_minimum_fails(sizing):
    with pytest.raises(SizingError, match="needs W of at least 0.42"):
        netlist.render(changed(sizing, "bias_tr", "XMPULL1", w=0.415))


@pytest.mark.parametrize("cell, name, l", [
    ("ccii_core", "XNAT", 0.905),
    ("ccii_core", "XNAT", 0.495),
    ("ccii_core", "XPFOL", 0.345),
    ("amp", "XLOADIN", 20.005),
])
def test_length_just_outside_the_bins_fails(sizing, cell, name, l):
    with pytest.raises(SizingError, match="needs L of at least|model bins up to"):
        netlist.render(changed(sizing, cell, name, l=l))


def test_unknown_device_fails(sizing):
    with pytest.raises(SizingError, match="unknown device 'nfet_01v8_hvt'"):
        netlist.render(changed(sizing, "ccii_core", "XNOUT", device="nfet_01v8_hvt"))


def test_device_of_the_wrong_kind_fails(sizing):
    entry = {"device": "res_xhigh_po", "w": 1.41, "l": 10}
    sizing["ccii_core"]["XNOUT"] = entry
    with pytest.raises(SizingError, match="do not fit a res_xhigh_po"):
        netlist.render(sizing)


def test_off_grid_size_fails(sizing):
    with pytest.raises(SizingError, match="off the 5 nm grid"):
        netlist.render(changed(sizing, "ccii_core", "XPOUT", w=10.002))


def test_resistor_width_outside_the_extracted_set_fails(sizing):
    with pytest.raises(SizingError, match="extracted only at widths"):
        netlist.render(changed(sizing, "bias_tr", "XR1", w=1.0))


def test_small_mim_unit_fails(sizing):
    with pytest.raises(SizingError, match="needs a length of at least 1.0"):
        netlist.render(changed(sizing, "amp", "XPOLE", l=0.5))


def test_unknown_key_fails(sizing):
    with pytest.raises(SizingError, match="unknown keys m"):
        netlist.render(changed(sizing, "amp", "XTAIL", m=8))


def test_entry_the_template_does_not_use_fails(sizing):
    sizing["ccii_core"]["XSPARE"] = dict(sizing["ccii_core"]["XNOUT"])
    with pytest.raises(SizingError, match="template has no device ccii_core.XSPARE"):
        netlist.render(sizing)


@pytest.mark.parametrize("key", ["source", "bias_tr", "amp", "ccii_core"])
def test_missing_section_fails(sizing, key):
    del sizing[key]
    with pytest.raises(SizingError, match=f"missing {key}"):
        netlist.render(sizing)


def test_empty_source_fails(sizing):
    sizing["source"] = " "
    with pytest.raises(SizingError, match="where its values come from"):
        netlist.render(sizing)


@pytest.mark.parametrize("text, message", [
    ('{"source": "a", "source": "b"}', "appears twice"),
    ('{"source": "a", ', "is not JSON"),
])
def test_garbled_file_fails(tmp_path, text, message):
    path = tmp_path / "sizing.json"
    path.write_text(text)
    with pytest.raises(SizingError, match=message):
        netlist.load(path)


def test_absent_file_fails(tmp_path):
    with pytest.raises(SizingError, match="no sizing file"):
        netlist.load(tmp_path / "absent.json")


def test_main_writes_nothing_for_a_bad_sizing(tmp_path, sizing, capsys):
    del sizing["amp"]["XPOLE"]
    bad = tmp_path / "bad.json"
    bad.write_text(json.dumps(sizing))
    output = tmp_path / "ccii.spice"
    assert netlist.main([str(output), "--sizing", str(bad)]) == 1
    assert not output.exists()
    assert "no entry amp.XPOLE" in capsys.readouterr().err
    assert netlist.main([str(output), "--sizing", str(CASES / "ccii_sizing.json")]) == 0
    assert output.read_text() == (CASES / "ccii_netlist.spice").read_text()


# the shipped sizing against the study netlist it was taken from

STUDY = Path(__file__).resolve().parents[1] / "doc" / "studies" / "topology" / "ccii_track.spice"


def core_devices(text):
    """Name, nodes, model and plain W, L, m and l of every device line of ccii_core."""
    body = text[text.index(".subckt ccii_core"):]
    body = body[:body.index(".ends")]
    found = {}
    for words in instances(body):
        if words[0].lower() in ("xbias", "xamp"):
            continue
        values = dict(word.lower().split("=", 1) for word in words if "=" in word)
        if "l" in values and "rtc" in values["l"]:
            values["l"] = re.sub(r"^\{([0-9.]+)\*rtc\}$", r"\1", values["l"])
        values.setdefault("m", "1")
        plain = [word for word in words if "=" not in word]
        found[words[0]] = (plain[1:], {key: float(value) for key, value in values.items() if key != "mult"})
    return found


def test_shipped_sizing_has_the_device_lines_of_the_study_netlist():
    rendered = core_devices(netlist.render(netlist.load(netlist.SIZING)))
    study = core_devices(STUDY.read_text())
    assert rendered.keys() == study.keys()
    for name in study:
        assert rendered[name] == study[name], name
