"""Contact cuts, and via stacks from li up to met3."""

from .. import tech

R = tech.RULES

CUTS = {
    "licon": (R["licon.1"], R["licon.2"]),
    "mcon": (R["ct.1"], R["ct.2"]),
    "via": (R["via.1a"], R["via.2"]),
    "via2": (R["via2.1a"], R["via2.2"]),
}


def cut_positions(start, stop, size, space):
    """Lower edges of as many cuts as fit in [start, stop], centred."""
    length = stop - start
    count = (length + space) // (size + space)
    if count < 1:
        raise ValueError(f"no room for a {size} nm cut in {length} nm")
    span = count * size + (count - 1) * space
    first = tech.snap(start + (length - span) / 2)
    if first < start:
        first += tech.GRID
    if first + span > stop:
        raise ValueError(f"cuts do not fit on the grid in {length} nm")
    return [first + index * (size + space) for index in range(count)]


def cut_array(cell, layer, x0, y0, x1, y1):
    """Fill the box with cuts of one layer; returns the cut boxes."""
    size, space = CUTS[layer]
    boxes = []
    for x in cut_positions(x0, x1, size, space):
        for y in cut_positions(y0, y1, size, space):
            boxes.append(cell.add(layer, x, y, x + size, y + size))
    return boxes


def via1(cell, cx, cy, vertical_met1=True):
    """met1 to met2 at one point, with the wide enclosure along each wire."""
    half = R["via.1a"] // 2
    side, end = R["via.4a"], R["via.5a"]
    cell.add("via", cx - half, cy - half, cx + half, cy + half)
    if vertical_met1:
        cell.add("met1", cx - half - side, cy - half - end, cx + half + side, cy + half + end)
        cell.add("met2", cx - half - end, cy - half - side, cx + half + end, cy + half + side)
    else:
        cell.add("met1", cx - half - end, cy - half - side, cx + half + end, cy + half + side)
        cell.add("met2", cx - half - side, cy - half - end, cx + half + side, cy + half + end)


def via2(cell, cx, cy, horizontal_met2=True):
    """met2 to met3 at one point, with met2's wide enclosure along its wire and met3 square."""
    half = R["via2.1a"] // 2
    side, end = R["via2.4"], R["via2.5"]
    cell.add("via2", cx - half, cy - half, cx + half, cy + half)
    if horizontal_met2:
        cell.add("met2", cx - half - end, cy - half - side, cx + half + end, cy + half + side)
    else:
        cell.add("met2", cx - half - side, cy - half - end, cx + half + side, cy + half + end)
    grow = R["m3.4"]
    cell.add("met3", cx - half - grow, cy - half - grow, cx + half + grow, cy + half + grow)
