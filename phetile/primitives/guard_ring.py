"""A closed p-tap ring around a box."""

from .. import tech
from .tap import INSET, ptap

R = tech.RULES
RING = R["licon.1"] + 2 * INSET


def guard_ring(cell, x0, y0, x1, y1, width=RING):
    """Ring whose hole is the box (x0, y0)-(x1, y1); returns the outer box."""
    ptap(cell, x0 - width, y0 - width, x1 + width, y0)
    ptap(cell, x0 - width, y1, x1 + width, y1 + width)
    ptap(cell, x0 - width, y0, x0, y1)
    ptap(cell, x1, y0, x1 + width, y1)
    return (x0 - width, y0 - width, x1 + width, y1 + width)
