"""Substrate and well taps, contacted up to met1."""

from .. import tech
from .contact import cut_array

R = tech.RULES
INSET = R["licon.7"]


def tap(cell, implant, x0, y0, x1, y1):
    """A contacted tap filling the box; both sides must take a contact with licon.7 all round."""
    if min(x1 - x0, y1 - y0) < R["licon.1"] + 2 * INSET:
        raise tech.TechError(f"tap of {x1 - x0} x {y1 - y0} nm is too narrow for a contact (licon.7)")
    cell.add("tap", x0, y0, x1, y1)
    grow = R["psd.5a"] if implant == "psdm" else R["nsd.5a"]
    cell.add(implant, x0 - grow, y0 - grow, x1 + grow, y1 + grow)
    cut_array(cell, "licon", x0 + INSET, y0 + INSET, x1 - INSET, y1 - INSET)
    cell.add("li", x0, y0, x1, y1)
    cut_array(cell, "mcon", x0 + INSET, y0 + INSET, x1 - INSET, y1 - INSET)
    cell.add("met1", x0, y0, x1, y1)


def ptap(cell, x0, y0, x1, y1):
    tap(cell, "psdm", x0, y0, x1, y1)


def ntap(cell, x0, y0, x1, y1):
    """An n-tap with its own n-well at the difftap.10 enclosure, which merges with the well it ties."""
    tap(cell, "nsdm", x0, y0, x1, y1)
    grow = R["difftap.10"]
    cell.add("nwell", x0 - grow, y0 - grow, x1 + grow, y1 + grow)
