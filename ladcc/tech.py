import os
from pathlib import Path

GRID_NM = 5
DBU_UM = 0.001

# gds layer and datatype
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "poly_res": (66, 13),
    "urpm": (79, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "lvtn": (125, 44),
    "hvi": (75, 20),
    "hvntm": (125, 20),
    "lvid": (81, 60),
    "li": (67, 20),
    "li_label": (67, 5),
    "li_pin": (67, 16),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_label": (68, 5),
    "met1_pin": (68, 16),
    "via": (68, 44),
    "met2": (69, 20),
    "met2_label": (69, 5),
    "met2_pin": (69, 16),
    "via2": (69, 44),
    "met3": (70, 20),
    "met3_label": (70, 5),
    "met3_pin": (70, 16),
    "capm": (89, 44),
    "via3": (70, 44),
    "met4": (71, 20),
    "met4_label": (71, 5),
    "met4_pin": (71, 16),
    "boundary": (235, 4),
}

# design rules in um, named as in the rule manual
RULES = {
    "nwell.1": 0.84,
    "nwell.2a": 1.27,
    "difftap.1": 0.15,
    "difftap.3": 0.27,
    "difftap.8": 0.18,
    "difftap.9": 0.34,
    "difftap.10": 0.18,
    "difftap.11": 0.13,
    "poly.1a": 0.15,
    "poly.1b": 0.35,
    "poly.2": 0.21,
    "poly.4": 0.075,
    "poly.7": 0.25,
    "poly.8": 0.13,
    "licon.1": 0.17,
    "licon.2": 0.17,
    "licon.4": 0.09,
    "licon.5a": 0.04,
    "licon.5c": 0.06,
    "licon.7": 0.12,
    "licon.8": 0.05,
    "licon.8a": 0.08,
    "licon.9": 0.11,
    "licon.11": 0.055,
    "licon.14": 0.19,
    "npc.1": 0.27,
    "npc.2": 0.27,
    "licon.15": 0.10,
    "nsdm.1": 0.38,
    "nsdm.2": 0.38,
    "psdm.1": 0.38,
    "psdm.2": 0.38,
    "nsd.5a": 0.125,
    "psd.5a": 0.125,
    "lvtn.1a": 0.38,
    "lvtn.2": 0.38,
    "lvtn.4b": 0.18,
    "hvi.1": 0.6,
    "hvi.2a": 0.7,
    "hvntm.1": 0.7,
    "hvntm.2": 0.7,
    "difftap.14": 0.29,
    "difftap.15a": 0.3,
    "li.1": 0.17,
    "li.3": 0.17,
    "li.5": 0.08,
    "li.6": 0.0561,
    "ct.1": 0.17,
    "ct.2": 0.19,
    "m1.1": 0.14,
    "m1.2": 0.14,
    "m1.4": 0.03,
    "m1.5": 0.06,
    "m1.6": 0.083,
    "via.1a": 0.15,
    "via.2": 0.17,
    "via.4a": 0.055,
    "via.5a": 0.085,
    "m2.1": 0.14,
    "m2.2": 0.14,
    "m2.4": 0.055,
    "m2.5": 0.085,
    "m2.6": 0.0676,
    "via2.1a": 0.2,
    "via2.2": 0.2,
    "via2.4": 0.04,
    "via2.5": 0.085,
    "m3.1": 0.3,
    "m3.2": 0.3,
    "m3.4": 0.065,
    "poly.9": 0.48,
    "licon.1b": 0.19,
    "licon.1c": 2.0,
    "licon.2c": 0.51,
    "urpm.1a": 1.27,
    "rpm.3": 0.2,
    "rpm.4": 0.11,
    "rpm.5": 0.095,
    "m3.6": 0.24,
    "capm.1": 1.0,
    "capm.2a": 0.84,
    "capm.2b": 1.2,
    "capm.3": 0.14,
    "capm.4": 0.14,
    "capm.5": 0.14,
    "capm.8": 0.14,
    # Magic's value, which the deck checks as capm.2b_a from the capm grown by capm.3
    "capm.11": 1.34,
    "via3.1": 0.2,
    "via3.2": 0.2,
    "via3.4": 0.06,
    "via3.5": 0.09,
    "m4.1": 0.3,
    "m4.2": 0.3,
    "m4.3": 0.065,
    "m4.4a": 0.24,
}

# marker enclosures of diffusion in um, as Magic grows them when it writes GDS
LVT_MARKERS = {"lvtn": RULES["lvtn.4b"]}
NATIVE_MARKERS = {"lvtn": RULES["lvtn.4b"], "hvntm": 0.185, "hvi": 0.185, "lvid": 0.1}
MARKER_WIDTH = {"lvtn": "lvtn.1a", "hvi": "hvi.1", "hvntm": "hvntm.1"}

# model bins of the devices drawn here
DEVICES = {
    "nfet_01v8_lvt": {"model": "sky130_fd_pr__nfet_01v8_lvt", "channel": "n", "min_l": 0.15, "max_l": 20.0, "min_w": 0.42,
                      "markers": LVT_MARKERS},
    "pfet_01v8_lvt": {"model": "sky130_fd_pr__pfet_01v8_lvt", "channel": "p", "min_l": 0.35, "max_l": 20.0, "min_w": 0.42,
                      "markers": LVT_MARKERS},
    "nfet_03v3_nvt": {"model": "sky130_fd_pr__nfet_03v3_nvt", "channel": "n", "min_l": 0.5, "max_l": 0.9, "min_w": 0.42,
                      "markers": NATIVE_MARKERS},
}

# poly resistors, with the widths that Magic extracts and the shortest body that the kit's generator draws
RESISTORS = {
    "res_xhigh_po": {"model": "sky130_fd_pr__res_xhigh_po", "widths": (0.35, 0.69, 1.41, 2.85, 5.73), "min_l": 0.5},
}

# mim capacitors, top plate on capm and bottom plate on met3
MIMCAPS = {
    "cap_mim_m3_1": {"model": "sky130_fd_pr__cap_mim_m3_1", "min_w": RULES["capm.1"]},
}


def nm(value_um):
    return int(round(value_um * 1000))


def snap(value_um):
    return int(round(value_um * 1000 / GRID_NM)) * GRID_NM


def snap_up(value_nm):
    return -(-value_nm // GRID_NM) * GRID_NM


def rule_nm(name):
    return snap_up(nm(RULES[name]))


def kit_dir(name="sky130A"):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    kit = Path(root) / name
    if not kit.is_dir():
        raise RuntimeError(f"no kit {name} under PDK_ROOT ({root})")
    return kit


def drc_deck(name="sky130A"):
    return kit_dir(name) / "libs.tech" / "klayout" / "drc" / f"{name}_mr.drc"


def magic_tech(name="sky130A"):
    return kit_dir(name) / "libs.tech" / "magic" / f"{name}.tech"
