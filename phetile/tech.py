"""sky130A drawing layers and the rules that the primitives draw to.

Values are in nanometres, taken from the kit's KLayout deck (sky130A_mr.drc)
and Magic technology file (sky130A.tech) under $PDK_ROOT/sky130A/libs.tech.
Each rule keeps the name that the kit's rule manual gives it.
"""

import os

KIT = "sky130A"
DBU_UM = 0.001
GRID = 5

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "lvtn": (125, 44),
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
    "boundary": (235, 4),
}

RULES = {
    "difftap.1": 150,
    "difftap.2": 420,
    "difftap.3": 270,
    "difftap.8": 180,
    "difftap.9": 340,
    "difftap.10": 180,
    "difftap.11": 130,
    "nwell.1": 840,
    "nwell.2a": 1270,
    "poly.1a": 150,
    "poly.2": 210,
    "poly.4": 75,
    "poly.7": 250,
    "poly.8": 130,
    "licon.1": 170,
    "licon.2": 170,
    "licon.4": 90,
    "licon.5a": 40,
    "licon.5c": 60,
    "licon.7": 120,
    "licon.8": 50,
    "licon.8a": 80,
    "licon.11": 55,
    "licon.14": 190,
    "licon.15": 100,
    "npc.1": 270,
    "npc.2": 270,
    "nsd.5a": 125,
    "psd.5a": 125,
    "nsdm.2": 380,
    "lvtn.1a": 380,
    "lvtn.4b": 180,
    "li.1": 170,
    "li.3": 170,
    "li.5": 80,
    "li.6": 56100,
    "ct.1": 170,
    "ct.2": 190,
    "m1.1": 140,
    "m1.2": 140,
    "m1.4": 30,
    "m1.5": 60,
    "m1.6": 83000,
    "via.1a": 150,
    "via.2": 170,
    "via.4a": 55,
    "via.5a": 85,
    "m2.1": 140,
    "m2.2": 140,
    "m2.4": 55,
    "m2.5": 85,
    "m2.6": 67600,
    "via2.1a": 200,
    "via2.2": 200,
    "via2.4": 40,
    "via2.5": 85,
    "m3.1": 300,
    "m3.2": 300,
    "m3.4": 65,
    "m3.6": 240000,
}

# the project's own floor on device sizes, above the kit's minimum
MIN_L = 350
MIN_W = 420

DEVICES = {
    "nfet_01v8_lvt": {
        "model": "sky130_fd_pr__nfet_01v8_lvt",
        "polarity": "n",
        "implant": "nsdm",
        "vt_layer": "lvtn",
    },
    "pfet_01v8_lvt": {
        "model": "sky130_fd_pr__pfet_01v8_lvt",
        "polarity": "p",
        "implant": "psdm",
        "vt_layer": "lvtn",
    },
}


class TechError(ValueError):
    pass


def device(name):
    """Look up a device by its short or full kit name."""
    short = name.removeprefix("sky130_fd_pr__")
    if short not in DEVICES:
        known = ", ".join(sorted(DEVICES))
        raise TechError(f"device '{name}' is not drawn by phetile for {KIT} (known: {known})")
    return dict(DEVICES[short], name=short)


def check_size(w_nm, l_nm):
    if l_nm < MIN_L:
        raise TechError(f"L = {l_nm / 1000:.3f} um is below the project's minimum of {MIN_L / 1000:.2f} um (poly.1a sets 0.15 um; the comparator's rule is 0.35 um)")
    if w_nm < MIN_W:
        raise TechError(f"W = {w_nm / 1000:.3f} um is below {MIN_W / 1000:.2f} um (difftap.2)")


def snap(value_nm):
    return int(round(value_nm / GRID)) * GRID


def um(value_um):
    """Convert micrometres to nanometres on the drawing grid."""
    return snap(value_um * 1000)


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise TechError("PDK_ROOT is not set")
    path = os.path.join(root, KIT)
    if not os.path.isdir(path):
        raise TechError(f"{KIT} not found under PDK_ROOT ({root})")
    return path
