"""Closed tap rings around a box: p-tap on the substrate, n-tap in an n-well."""

from .. import tech
from .tap import INSET, ntap, ptap

R = tech.RULES
RING = R["licon.1"] + 2 * INSET


def guard_ring(cell, x0, y0, x1, y1, width=RING, tap=ptap):
    """Ring whose hole is the box (x0, y0)-(x1, y1); returns the outer box."""
    tap(cell, x0 - width, y0 - width, x1 + width, y0)
    tap(cell, x0 - width, y1, x1 + width, y1 + width)
    tap(cell, x0 - width, y0, x0, y1)
    tap(cell, x1, y0, x1 + width, y1)
    return (x0 - width, y0 - width, x1 + width, y1 + width)


def ntap_ring(cell, x0, y0, x1, y1, width=RING):
    """An n-tap ring and one n-well over the ring and its hole, for the pMOS devices inside."""
    outer = guard_ring(cell, x0, y0, x1, y1, width, tap=ntap)
    grow = R["difftap.10"]
    cell.add("nwell", outer[0] - grow, outer[1] - grow, outer[2] + grow, outer[3] + grow)
    return outer
