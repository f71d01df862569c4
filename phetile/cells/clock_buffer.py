"""The comparator's clock buffer: clk to clkb for the second stage, clkb to clkd for the first."""

import sys

from .. import rows
from ..rows import Placement, RowCell, unit_width
from .double_tail_comparator import DRAWN, clock_buffer

NAME = "clock_buffer"
PORTS = ["clk", "clkb", "clkd", "vdd", "vss"]
GAP = 340


def placements(sizes=None):
    devices = {device.name: device for device in clock_buffer(sizes or DRAWN)}
    found = []
    for row in (("CK1N", "CK2N"), ("CK1P", "CK2P")):
        x = 0
        for name in row:
            found.append(Placement(devices[name], x))
            x += unit_width(devices[name]) + GAP
    return found


def build(sizes=None):
    return RowCell(NAME, PORTS, placements(sizes)).build()


if __name__ == "__main__":
    sys.exit(rows.main(NAME, build))
