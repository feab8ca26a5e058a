import re

import pytest

from ladcc import tech

# rules that neither kit file states under the manual's name, kept short on purpose
UNNAMED = {"licon.9", "licon.15", "lvtn.4b", "ct.1", "via.1a", "via2.1a", "licon.1b", "licon.2c", "rpm.3", "rpm.4",
           "rpm.5"}

# capm.8 is written (capm.8 - via2.4) in Magic's tech file and via3.1 carries no value in the deck
UNNAMED |= {"capm.8", "via3.1"}


def deck_values():
    text = tech.drc_deck().read_text()
    found = {}
    for name, value in re.findall(r'\.output\("[^"]*", "([a-z0-9_.]+) ?: [^"]*?: ([0-9.]+) ?um', text):
        found.setdefault(name, set()).add(float(value))
    return found


def magic_values():
    text = tech.magic_tech().read_text()
    start = text.index("\ndrc\n")
    section = text[start:text.index("\nend\n", start)]
    found = {}
    for line in re.sub(r"\\\n", " ", section).split("\n"):
        match = re.search(r'"[^"]*\(([a-z0-9./]+)\)"', line)
        if not match:
            continue
        name = re.sub(r"^met(\d)\.", r"m\1.", match.group(1)).replace("diff/tap.", "difftap.")
        head = line[:line.index('"')]
        scale = 1e6 if head.split()[0] == "area" else 1e3
        for number in re.findall(r"(?<![\w.*/-])(\d+)(?![\w.])", head):
            found.setdefault(name, set()).add(round(int(number) / scale, 6))

        # some rules give their value only in the message, such as licon.1c under an area check
        for number in re.findall(r"< ?([0-9.]+) ?um\b", line[line.index('"'):]):
            found.setdefault(name, set()).add(float(number))
    return found


def test_rules_match_the_kit_files():
    deck, magic = deck_values(), magic_values()
    compared = 0
    for name, value in tech.RULES.items():
        stated = deck.get(name, set()) | magic.get(name, set())
        if name in UNNAMED:
            assert not stated, f"{name} is stated now, compare it"
            continue
        assert value in stated, (name, value, stated)
        compared += 1
    assert compared >= 45


def test_parsers_see_known_rules():
    assert 0.14 in deck_values()["m1.2"]
    assert 0.35 in magic_values()["poly.1b"]
    assert 0.0561 in magic_values()["li.6"]
    assert 0.29 in magic_values()["difftap.14"]
    assert 2.0 in magic_values()["licon.1c"]


def test_mim_rules_are_read():
    # Magic measures capm.11 from the capm, the deck's capm.2b_a from the capm grown by capm.3
    assert 1.34 in magic_values()["capm.11"]
    assert 1.2 in deck_values()["capm.2b_a"]
    assert 0.24 in deck_values()["m4.4a"]


def test_a_wrong_value_is_caught():
    deck = deck_values()
    assert 0.15 not in deck["m1.2"]


def test_layers_are_distinct():
    assert len(set(tech.LAYERS.values())) == len(tech.LAYERS)


def test_unknown_kit_fails():
    with pytest.raises(RuntimeError, match="nokit"):
        tech.kit_dir("nokit")


def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(RuntimeError, match="PDK_ROOT"):
        tech.drc_deck()


def test_snap():
    assert tech.snap(0.4213) == 420
    assert tech.snap(0.4226) == 425
    assert tech.snap_up(421) == 425
    assert tech.rule_nm("m1.2") == 140


def kit_bins(device):
    text = (tech.kit_dir() / "libs.tech" / "combined" / "continuous" / "models_fet.spice").read_text()
    start = re.search(rf"(?im)^\.subckt\s+sky130_fd_pr__{device}\s", text)
    assert start, device
    body = text[start.start():text.index(".ends", start.start())]
    bins = [(float(low) * 1e6, float(high) * 1e6)
            for low, high in re.findall(r"(?i)lmin\s*=\s*(\S+)\s*\+?\s*lmax\s*=\s*(\S+)", body)]
    assert bins, device
    return min(low for low, _ in bins), max(high for _, high in bins)


@pytest.mark.parametrize("device", sorted(tech.DEVICES))
def test_lengths_lie_in_the_kit_bins(device):
    low, high = kit_bins(device)
    limits = tech.DEVICES[device]
    assert limits["min_l"] == pytest.approx(low, abs=1e-6)
    assert limits["min_l"] < limits["max_l"] <= high + 1e-6
