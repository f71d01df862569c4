"""The comparator's input pair: a common-centroid nMOS array in a p-tap ring."""

import sys

from .. import tech
from ..array import Array
from ..cell import Cell
from ..primitives.guard_ring import guard_ring
from ..primitives.wire import port_label

NAME = "input_pair"
PATTERN = "DABABD/DBABAD"
PORTS = ["dip", "din", "inp", "inn", "tail", "vss"]
NETS = {
    "A": {"drain": "dip", "gate": "inp", "source": "tail"},
    "B": {"drain": "din", "gate": "inn", "source": "tail"},
}
UNIT_W = 1500
UNIT_L = 600
FINGERS = 2
RING_CLEARANCE = 400


def build(pattern=PATTERN, w=UNIT_W, l=UNIT_L, nf=FINGERS):
    array = Array(pattern, w=w, l=l, nf=nf, nets=NETS, body="vss", name=NAME + "_array")
    core = array.build()
    cell = Cell(NAME, ports=list(PORTS))
    cell.place(core)
    cell.notes = list(core.notes)

    x0, y0, x1, y1 = core.bbox()
    hole = (x0 - RING_CLEARANCE, y0 - RING_CLEARANCE, x1 + RING_CLEARANCE, y1 + RING_CLEARANCE)
    outer = guard_ring(cell, *hole)

    # tie the outer vss straps to the ring
    for strap in array.body_straps:
        middle = tech.snap((strap.y0 + strap.y1) / 2)
        if strap.x1 < (x0 + x1) // 2:
            cell.add("met1", hole[0], middle - 200, strap.x1, middle + 200)
        else:
            cell.add("met1", strap.x0, middle - 200, hole[2], middle + 200)
    port_label(cell, "met1", "vss", tech.snap((outer[0] + hole[0]) / 2), tech.snap((hole[1] + hole[3]) / 2))
    return cell


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    if len(args) != 1:
        print("usage: python3 -m phetile.cells.input_pair OUTDIR", file=sys.stderr)
        return 2
    build().write_views(args[0], "python3 -m phetile.cells.input_pair " + args[0])
    return 0


if __name__ == "__main__":
    sys.exit(main())
