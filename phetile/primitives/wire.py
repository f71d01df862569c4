"""Straight wires and port labels on metal."""

from .. import tech


def wire(cell, layer, x0, y0, x1, y1, width):
    """A straight wire from (x0, y0) to (x1, y1), its ends squared off at half width."""
    if x0 != x1 and y0 != y1:
        raise ValueError("wires run straight along x or y")
    half = width // 2
    if half * 2 != width or half % tech.GRID:
        raise ValueError(f"wire width {width} nm does not split onto the grid")
    if x0 == x1:
        return cell.add(layer, x0 - half, min(y0, y1) - half, x0 + half, max(y0, y1) + half)
    return cell.add(layer, min(x0, x1) - half, y0 - half, max(x0, x1) + half, y0 + half)


def port_label(cell, metal, net, x, y):
    """Label a net on metal, as text and as a small pin shape."""
    if metal not in ("li", "met1", "met2", "met3"):
        raise ValueError(f"no label layer for {metal}")
    half = 50
    cell.label(f"{metal}_label", net, x, y)
    cell.add(f"{metal}_pin", x - half, y - half, x + half, y + half)
