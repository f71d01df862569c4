"""sky130A drawing layers and the rules that the primitives draw to.

Values are in nanometres, taken from the kit's KLayout deck (sky130A_mr.drc)
and Magic technology file (sky130A.tech) under $PDK_ROOT/sky130A/libs.tech.
Each rule keeps the name that the kit's rule manual gives it.
"""

import math
import numbers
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

# the bounds of an array's sizes (phetile.array), held before anything is drawn
MAX_L = 20000        # the kit's continuous models of both devices end at L = 20.2 um
MAX_W = 29000        # a finger: twice the 14.5 um LU.2 reach of the tap ring (array.LATCHUP_REACH)
MAX_NF = 16          # fingers a unit, a practical size
MAX_GATE_SPAN = 20000  # nf times L: sixteen fingers of 20 um drew a row 10 mm long that Magic's DRC did not finish in 8 minutes
MAX_ROWS = 8         # rows of a pattern, a practical size
MAX_COLUMNS = 32     # units a row, a practical size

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


def check_array_size(w_nm, l_nm, nf, given=None):
    """Hold an array's unit to the bounds above, before anything is drawn.

    w_nm is the unit's width over all its fingers. given, from the command, maps "w", "l" and "nf"
    to the text typed, so that an error names the option and the value as the user gave them.
    """
    def named(key, value):
        if given is not None:
            return f"--{key} {given[key]}"
        return f"{ {'w': 'W', 'l': 'L', 'nf': 'nf'}[key]} = {value}"

    if isinstance(nf, bool) or not isinstance(nf, numbers.Integral):
        raise TechError(f"{named('nf', nf)} is not a whole number of fingers; nf runs from 1 to {MAX_NF}")
    if nf < 1:
        raise TechError(f"{named('nf', nf)} is under the floor of 1 finger")
    if nf > MAX_NF:
        raise TechError(f"{named('nf', nf)} is over the bound of {MAX_NF} fingers a unit (a practical size)")
    hold_size(named("l", f"{l_nm / 1000:g} um"), "L", l_nm, MIN_L, MAX_L,
              "poly.1a sets 0.15 um; the comparator's rule is 0.35 um", "the kit's models end at L = 20.2 um")
    if nf * l_nm > MAX_GATE_SPAN:
        raise TechError(f"{named('nf', nf)} with {named('l', f'{l_nm / 1000:g} um')} spans {nf * l_nm / 1000:g} um of gate, "
                        f"over the bound of {MAX_GATE_SPAN / 1000:g} um a unit (nf times L)")
    fingers = "1 finger" if nf == 1 else f"{nf} fingers"
    hold_size(named("w", f"{w_nm / 1000:g} um"), f"W for {fingers}", w_nm, nf * MIN_W, nf * MAX_W,
              f"{MIN_W / 1000:g} um a finger, difftap.2",
              f"{MAX_W / 1000:g} um a finger, twice the tap ring's {MAX_W / 2000:g} um LU.2 reach", f" for {fingers}")


def hold_size(name, what, value, low, high, why_low, why_high, where=""):
    """Refuse a size outside [low, high] in nm, or one that is no number."""
    if value > high:
        raise TechError(f"{name} is over the bound of {high / 1000:g} um{where} ({why_high})")
    if value < low:
        raise TechError(f"{name} is under the floor of {low / 1000:g} um{where} ({why_low})")
    if math.isnan(value):
        raise TechError(f"{name} is not a number; {what} runs from {low / 1000:g} to {high / 1000:g} um")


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
