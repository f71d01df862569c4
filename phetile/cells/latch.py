"""The comparator's second stage: cross-coupled latch, release devices and pMOS tail, mirror-symmetric."""

import sys

from .. import rows, tech
from ..rows import Placement, RowCell, mirror_pair, unit_width
from .double_tail_comparator import DRAWN, latch

NAME = "latch"
PORTS = ["clkb", "dip", "din", "latp", "latn", "vdd", "vss"]
PAIRS = [("dip", "din"), ("latp", "latn")]
GAP = 340


def placements(sizes=None):
    devices = {device.name: device for device in latch(sizes or DRAWN, "clkb")}
    tail = devices["T2"]

    # the tail sits on the axis, so its source and drain lie either side of it
    if unit_width(tail) % (2 * tech.GRID):
        raise tech.TechError(f"T2 of {tail.nf} x {tail.l} nm gates is {unit_width(tail)} nm wide, "
                             f"so it cannot be centred on the axis on the {tech.GRID} nm grid")
    found = [Placement(tail, -unit_width(tail) // 2)]
    x = -unit_width(tail) // 2 - GAP - unit_width(devices["LPP"])
    found += mirror_pair(devices["LPP"], devices["LPN"], x, mirrored=True)

    # release devices outside the latch nMOS, drains towards each other
    x = -GAP // 2 - unit_width(devices["LNP"])
    found += mirror_pair(devices["LNP"], devices["LNN"], x, mirrored=True)
    x -= GAP + unit_width(devices["QP"])
    found += mirror_pair(devices["QP"], devices["QN"], x)
    return found


def build(sizes=None):
    return RowCell(NAME, PORTS, placements(sizes), pairs=PAIRS).build()


if __name__ == "__main__":
    sys.exit(rows.main(NAME, build))
