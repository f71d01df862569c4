"""Guard-ring check of a drawn block, read from the GDS."""

import argparse
import os
import sys

import klayout.db as kdb

from .. import tech
from .centroid import LayoutError as CentroidLayoutError
from .centroid import read_layout

BODY = "vss"


class LayoutError(Exception):
    pass


def read_layers(path):
    """Merged regions of the layers the check reads, and the texts on metal."""
    try:
        layout, top = read_layout(path)
    except CentroidLayoutError as error:
        raise LayoutError(f"guard ring: {error}") from None
    regions = {}
    for name in ("tap", "psdm", "licon", "diff", "nwell", "met1"):
        regions[name] = kdb.Region(top.begin_shapes_rec(layout.layer(*tech.LAYERS[name]))).merged()
    texts = []
    for name in ("met1_label", "met2_label"):
        for shape in top.begin_shapes_rec(layout.layer(*tech.LAYERS[name])).each():
            if shape.shape().is_text():
                text = shape.shape().text.transformed(shape.trans())
                texts.append((text.string, text.x, text.y))
    return regions, texts


def check(regions, texts):
    """The findings, as lines, and the failures, each starting with 'guard ring'."""
    lines, failures = [], []
    ring = regions["tap"] & regions["psdm"]
    polygons = list(ring.each())
    if len(polygons) != 1:
        failures.append(f"guard ring: p-tap forms {len(polygons)} pieces, not one ring")
        return lines, failures
    ring_polygon = polygons[0]
    holes = ring_polygon.holes()
    box = ring_polygon.bbox()
    lines.append(f"p-tap ring of {box.width() / 1000:.3f} x {box.height() / 1000:.3f} um with {holes} hole(s)")
    if holes < 1:
        failures.append("guard ring: the p-tap has no hole, so it is not a closed ring")
        return lines, failures

    # everything to guard lies in the holes
    inside = kdb.Region()
    for index in range(holes):
        inside.insert(kdb.Polygon(list(ring_polygon.each_point_hole(index))))
    for name in ("diff", "nwell"):
        outside = regions[name] - inside
        if not outside.is_empty():
            where = outside.bbox()
            failures.append(f"guard ring: {name} at ({where.left / 1000:.3f}, {where.bottom / 1000:.3f}) um lies "
                            f"outside the ring's hole")

    # contacts along every outer side
    width = tech.RULES["licon.1"] + 2 * tech.RULES["licon.7"]
    sides = {"left": kdb.Box(box.left, box.bottom, box.left + width, box.top),
             "right": kdb.Box(box.right - width, box.bottom, box.right, box.top),
             "bottom": kdb.Box(box.left, box.bottom, box.right, box.bottom + width),
             "top": kdb.Box(box.left, box.top - width, box.right, box.top)}
    contacts = regions["licon"] & ring
    for side, strip in sides.items():
        count = (contacts & kdb.Region(strip)).count()
        lines.append(f"{side} side: {count} contacts")
        if not count:
            failures.append(f"guard ring: the {side} side has no contact")

    # the body's label on metal over the ring
    metal = regions["met1"] & ring
    tied = [name for name, x, y in texts if name == BODY and metal.interacting(kdb.Region(kdb.Box(x - 1, y - 1, x + 1, y + 1))).count()]
    if not tied:
        failures.append(f"guard ring: no '{BODY}' label lies on the ring's metal")
    else:
        lines.append(f"'{BODY}' labelled on the ring")
    return lines, failures


def check_cell(cell, folder):
    try:
        regions, texts = read_layers(os.path.join(folder, cell + ".gds"))
    except LayoutError as error:
        return [], [str(error)]
    return check(regions, texts)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m phetile.checks.guard_ring",
                                     description="Hold a block to one closed p-tap guard ring on vss.")
    parser.add_argument("cell")
    parser.add_argument("folder", help="folder holding CELL.gds")
    args = parser.parse_args(argv)
    lines, failures = check_cell(args.cell, args.folder)
    for line in lines:
        print(f"{args.cell}: {line}")
    for failure in failures:
        print(f"{args.cell}: FAIL {failure}")
    # only a failure names the guard ring, since the planted fault looks for those words
    print(f"{args.cell}: {'guard ring check failed' if failures else 'ring check passed'}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
